* delay_test, hand-written in kit devices to stand in for an extracted netlist; not drawn or extracted
* Flat, with the devices at the sizes of pawtile.primitives.delay and pre_layout=0 as in an extraction, bodies on
* the rails, and round wiring capacitors in place of extracted ones: 1 fF from each stage output to VSS and
* 0.5 fF between Y1 and Y2.
.subckt delay_test VDD VSS OUT IBIAS IN
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMM VBP IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMB VBP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
XMNS1 XN1 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMN1 Y1 IN XN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout=0
XMP1 Y1 IN XP1 VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout=0
XMPS1 XP1 VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
XMNS2 XN2 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMN2 Y2 Y1 XN2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout=0
XMP2 Y2 Y1 XP2 VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout=0
XMPS2 XP2 VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
XMNS3 XN3 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMN3 OUT Y2 XN3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout=0
XMP3 OUT Y2 XP3 VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout=0
XMPS3 XP3 VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
Cw1 Y1 VSS 1f
Cw2 Y2 VSS 1f
Cw3 OUT VSS 1f
Cw4 Y1 Y2 0.5f
.ends delay_test
