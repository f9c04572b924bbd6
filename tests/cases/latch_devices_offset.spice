* Stand-in latch_test in kit devices, +12.5 mV offset
.subckt latch_devices INP INN LP LN DIP DIN CK VDD VSS
XMR1 LP CK VDD VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMR2 LN CK VDD VDD sg13_hv_pmos w=2u l=0.4u ng=2
XMR3 DIP CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMR4 DIN CK VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XMT LT CK VSS VSS sg13_hv_nmos w=4u l=0.5u ng=2
XMIA DIP INP LT VSS sg13_hv_nmos w=8u l=0.5u ng=4
XMIB DIN INN LT VSS sg13_hv_nmos w=8u l=0.5u ng=4
XMNA LP LN DIP VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMNB LN LP DIN VSS sg13_hv_nmos w=4u l=0.5u ng=4
XMPA LP LN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
XMPB LN LP VDD VDD sg13_hv_pmos w=4u l=0.5u ng=4
.ends latch_devices

.subckt latch_test INP INN LP LN DIP DIN CK VDD VSS
Voffset INP SHIFTED 12.5m
X1 SHIFTED INN LP LN DIP DIN CK VDD VSS latch_devices
.ends latch_test
