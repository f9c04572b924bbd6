* Starved stage and bias mirror for the delay testbenches
* Kit devices at the sizes of pawtile.primitives.delay: MN 1/0.45 um, MP 2/0.4 um, MNS and the NMOS mirror
* devices 1/2 um, MPS and the PMOS diode 2/2 um. pre_layout is that of the kit's device models.

.subckt starved_stage A Y VBN VBP VDD VSS pre_layout=1
XMNS XN VBN VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout={pre_layout}
XMN Y A XN VSS sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout={pre_layout}
XMP Y A XP VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout={pre_layout}
XMPS XP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout={pre_layout}
.ends starved_stage

* IBIAS takes the bias current from the testbench
.subckt starved_bias IBIAS VBP VDD VSS
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMM VBP IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMP VBP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
.ends starved_bias
