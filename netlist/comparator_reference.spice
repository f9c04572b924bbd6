* comparator reference
* Written by hand in sg13_hv_nmos and sg13_hv_pmos. The schematic against which signoff holds the comparator.

* Input pair, DABBABAABD with a dummy at each end
.subckt cc_pair INP INN VDD TAIL DP DN BULK
XMA DP INP TAIL BULK sg13_hv_pmos w=20u l=1u ng=8
XMB DN INN TAIL BULK sg13_hv_pmos w=20u l=1u ng=8
XMD1 TAIL VDD TAIL BULK sg13_hv_pmos w=2.5u l=1u ng=1
XMD2 TAIL VDD TAIL BULK sg13_hv_pmos w=2.5u l=1u ng=1
.ends cc_pair

* Tail mirror, 1:8 in two rows of 2/2 um fingers
.subckt mirror_p IN OUT S BULK
XMA IN IN S BULK sg13_hv_pmos w=4u l=2u ng=2
XMB OUT IN S BULK sg13_hv_pmos w=32u l=2u ng=16
XMD1 S S S BULK sg13_hv_pmos w=4u l=2u ng=2
XMD2 S S S BULK sg13_hv_pmos w=4u l=2u ng=2
.ends mirror_p

* Preamplifier loads, diodes beside a weaker cross-coupled pair
.subckt loads DP DN VSS BULK
XMDP DP DP VSS BULK sg13_hv_nmos w=2u l=4u ng=5
XMDN DN DN VSS BULK sg13_hv_nmos w=2u l=4u ng=5
XMXP DP DN VSS BULK sg13_hv_nmos w=0.4u l=4u ng=1
XMXN DN DP VSS BULK sg13_hv_nmos w=0.4u l=4u ng=1
.ends loads

* StrongARM latch, LP and LN high in reset
.subckt latch INP INN LP LN DIP DIN CK VDD VSS VNB VPB
XMT LT CK VSS VNB sg13_hv_nmos w=4u l=0.5u ng=4
XMR1 LP CK VDD VPB sg13_hv_pmos w=2u l=0.4u ng=4
XMR2 LN CK VDD VPB sg13_hv_pmos w=2u l=0.4u ng=4
XMR3 DIP CK VDD VPB sg13_hv_pmos w=1u l=0.4u ng=2
XMR4 DIN CK VDD VPB sg13_hv_pmos w=1u l=0.4u ng=2
XMIA DIP INP LT VNB sg13_hv_nmos w=8u l=0.5u ng=8
XMIB DIN INN LT VNB sg13_hv_nmos w=8u l=0.5u ng=8
XMIAD1 LT VSS LT VNB sg13_hv_nmos w=1u l=0.5u ng=1
XMIAD2 LT VSS LT VNB sg13_hv_nmos w=1u l=0.5u ng=1
XMNA LP LN DIP VNB sg13_hv_nmos w=4u l=0.5u ng=8
XMNB LN LP DIN VNB sg13_hv_nmos w=4u l=0.5u ng=8
XMNAD1 VSS VSS VSS VNB sg13_hv_nmos w=0.5u l=0.5u ng=1
XMNAD2 VSS VSS VSS VNB sg13_hv_nmos w=0.5u l=0.5u ng=1
XMPA LP LN VDD VPB sg13_hv_pmos w=4u l=0.5u ng=8
XMPB LN LP VDD VPB sg13_hv_pmos w=4u l=0.5u ng=8
.ends latch

* t_p delay, three starved stages with their bias mirrors
.subckt delay IN OUT IBIAS VDD VSS VNB VPB
XMB1 IBIAS IBIAS VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMB2 VBP IBIAS VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMB3 VBP VBP VDD VPB sg13_hv_pmos w=2u l=2u ng=1
XMNS1 XN1 IBIAS VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMN1 Y1 IN XN1 VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMP1 Y1 IN XP1 VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPS1 XP1 VBP VDD VPB sg13_hv_pmos w=2u l=2u ng=1
XMNS2 XN2 IBIAS VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMN2 Y2 Y1 XN2 VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMP2 Y2 Y1 XP2 VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPS2 XP2 VBP VDD VPB sg13_hv_pmos w=2u l=2u ng=1
XMNS3 XN3 IBIAS VSS VNB sg13_hv_nmos w=1u l=2u ng=1
XMN3 OUT Y2 XN3 VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMP3 OUT Y2 XP3 VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPS3 XP3 VBP VDD VPB sg13_hv_pmos w=2u l=2u ng=1
.ends delay

* Logic gates
.subckt inv A Y VDD VSS VNB VPB
XMN Y A VSS VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMP Y A VDD VPB sg13_hv_pmos w=2u l=0.4u ng=1
.ends inv

.subckt nand2 A B Y VDD VSS VNB VPB
XMNA X A VSS VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMNB Y B X VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMPA Y A VDD VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPB Y B VDD VPB sg13_hv_pmos w=2u l=0.4u ng=1
.ends nand2

.subckt nor2 A B Y VDD VSS VNB VPB
XMNA Y A VSS VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMNB Y B VSS VNB sg13_hv_nmos w=1u l=0.45u ng=1
XMPA X A VDD VPB sg13_hv_pmos w=2u l=0.4u ng=1
XMPB Y B X VPB sg13_hv_pmos w=2u l=0.4u ng=1
.ends nor2

* Transmission gate
.subckt tgate A B EN ENB VNB VPB
XMN B EN A VNB sg13_hv_nmos w=2u l=0.5u ng=2
XMP B ENB A VPB sg13_hv_pmos w=4u l=0.5u ng=2
.ends tgate

* Switches of one gate node: series from the input, tie to VCM, tie to VDD
.subckt gate_switches IN G VCM SN SP CN CP VP VDD VSS
XS IN G SN SP VSS VDD tgate
XC VCM G CN CP VSS VDD tgate
XMV G VP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
.ends gate_switches

* Switch logic with the three groups interlocked from their own control lines
.subckt switch_logic CLK EQ RM DONE GATE_CTRL SN SP CN CP VP VDD VSS
* Requests
XMIT EQ RM NOMIT VDD VSS VSS VDD nor2
XMITI NOMIT MIT VDD VSS VSS VDD inv
XWS GATE_CTRL MIT WS VDD VSS VSS VDD nand2
XWSI WS WSB VDD VSS VSS VDD inv
XRC RM CLK RCB VDD VSS VSS VDD nand2
XRCI RCB RMCLK VDD VSS VSS VDD inv
XWC WS RMCLK WC VDD VSS VSS VDD nor2
XWCI WC WCB VDD VSS VSS VDD inv
XWV RMCLK DONE WVB VDD VSS VSS VDD nand2
* Open states, each taken from the group's own lines and held back by two gate delays, so that
* a line is near its rail before another group may close
XSS SP SPS VDD VSS VSS VDD inv
XSO SN SPS SOPEN0 VDD VSS VSS VDD nor2
XSO1 SOPEN0 SOPENB VDD VSS VSS VDD inv
XSO2 SOPENB SOPEN VDD VSS VSS VDD inv
XCS CP CPS VDD VSS VSS VDD inv
XCO CN CPS COPEN0 VDD VSS VSS VDD nor2
XCO1 COPEN0 COPENB VDD VSS VSS VDD inv
XCO2 COPENB COPEN VDD VSS VSS VDD inv
XVO1 VP VOPENB VDD VSS VSS VDD inv
XVO2 VOPENB VOPEN VDD VSS VSS VDD inv
* Series group
XSA COPEN VOPEN SA VDD VSS VSS VDD nand2
XSG WSB SA SGO VDD VSS VSS VDD nor2
XSP SGO SP VDD VSS VSS VDD inv
XSN SP SN VDD VSS VSS VDD inv
* VCM tie group
XCA SOPEN VOPEN CA VDD VSS VSS VDD nand2
XCG WCB CA CGO VDD VSS VSS VDD nor2
XCP CGO CP VDD VSS VSS VDD inv
XCN CP CN VDD VSS VSS VDD inv
* VDD tie group
XVA SOPEN COPEN VA VDD VSS VSS VDD nand2
XVG VA WVB VGO VDD VSS VSS VDD nor2
XVP VGO VP VDD VSS VSS VDD inv
.ends switch_logic

* Comparator
.subckt comparator VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY
* Bias: the 1:8 tail mirror, and a copy of IBIAS for the delay
XTAIL IBIAS TAIL VDD VDD mirror_p
XMBD DBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=2u ng=2

* Preamplifier
XPAIR GP GN VDD TAIL DP DN VDD cc_pair
XLOAD DP DN VSS VSS loads

* Latch and its outputs. A higher GP starves MA and lowers DP, so DN goes to the latch's INP and
* OUTP rises when INP is above INN
XLATCH DN DP LP LN DIP DIN COMP_CLK VDD VSS VSS VDD latch
XOUTP LP OUTP VDD VSS VSS VDD inv
XOUTN LN OUTN VDD VSS VSS VDD inv

* Decision logic and the t_p delay
XDONE OUTP OUTN DONEB VDD VSS VSS VDD nor2
XRDY DONEB RDY VDD VSS VSS VDD inv
XDN DONEB DONE VDD VSS VSS VDD inv
XGC CLK DONEB GATE_CTRL VDD VSS VSS VDD nand2
XDLY CLK CLKD DBIAS VDD VSS VSS VDD delay
XCK1 CLKD CK1 VDD VSS VSS VDD inv
XCK2 CK1 CK2 VDD VSS VSS VDD inv
XCK3 CK2 COMP_CLK VDD VSS VSS VDD inv

* Switches
XLOGIC CLK EQ RM DONE GATE_CTRL SN SP CN CP VP VDD VSS switch_logic
XSWP INP GP VCM SN SP CN CP VP VDD VSS gate_switches
XSWN INN GN VCM SN SP CN CP VP VDD VSS gate_switches
.ends comparator
