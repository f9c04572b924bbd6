* delay_test, hand-written in kit devices to stand in for the schematic netlist; not made by the netlister
* Three instances of a starved stage at the sizes of pawtile.primitives.delay, with the bias mirrors in the
* top cell and the bodies on the rails.
.subckt starved A Y VBN VBP VDD VSS VNB VPB
XMNS XN VBN VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMN Y A XN VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A XP VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPS XP VBP VDD VPB sg13_hv_pmos w=2u l=2u ng=1
.ends starved

.subckt delay_test IN OUT IBIAS VDD VSS
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMM VBP IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1
XMB VBP VBP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
X1 IN Y1 IBIAS VBP VDD VSS VSS VDD starved
X2 Y1 Y2 IBIAS VBP VDD VSS VSS VDD starved
X3 Y2 OUT IBIAS VBP VDD VSS VSS VDD starved
.ends delay_test
