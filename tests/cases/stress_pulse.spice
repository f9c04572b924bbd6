* Two input devices for the stress model's pulse case
* Written by hand. GP and GN each drive the gate of one sg13_hv_pmos whose source is S.
.subckt stress_pulse GP GN S D
XMP D GP S S sg13_hv_pmos w=2u l=1u ng=1
XMN D GN S S sg13_hv_pmos w=2u l=1u ng=1
.ends stress_pulse
