* Gate capacitance of the input pair
.param vdd=3.3 vgate=1.65
.option noopiter

* Idle mode with CLK low keeps the series switches closed, so GP and GN sit at vgate
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vinp INP 0 {vgate}
Vinn INN 0 {vgate}
Vclk CLK 0 0
Veq EQ 0 0
Vrm RM 0 0
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator

.control
op
let gate_v = v(xdut.gp)
let cgg_ff = 1e15*@n.xdut.xpair.xma.nsg13_hv_pmos[cgg]
print gate_v cgg_ff
.endc
