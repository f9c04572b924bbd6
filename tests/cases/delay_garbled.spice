* delay_test, hand-written and cut off in the middle
.subckt delay_test VDD VSS OUT IBIAS IN
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMM VBP IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMB VBP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
XMNS1 XN1 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 pre_layout=0
XMN1 Y1 IN XN1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 pre_layout=0
XMP1 Y1 IN XP1 VDD sg13_hv_pmos w=2u l=0.4u ng=1 pre_layout=0
XMPS1 XP1 VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1 pre_layout=0
XMPS2 XP2 VBP VDD VDD sg13_hv_p
