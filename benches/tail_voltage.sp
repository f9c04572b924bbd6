* Tail voltage against the gates' difference
.option noopiter

* Idle mode with CLK low keeps the series switches closed, so GP and GN follow INP and INN
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vclk CLK 0 0
Veq EQ 0 0
Vrm RM 0 0
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator

* Inputs at vcm plus and minus half of the difference that Vdiff sets
Vmid MID 0 {vcm}
Vdiff DIFF 0 0
Einp INP MID DIFF 0 0.5
Einn INN MID DIFF 0 -0.5

.control
set noinit
dc vdiff -1.65 1.65 25m

* Check that the gates follow the inputs: one point at +0.4 V, and the largest error of either side
let points = length(v(xdut.tail))
let gate_v = v(xdut.gp)[82]
let input_v = v(inp)[82]
let gate_error_mv = 1000*vecmax(abs(v(xdut.gp) - v(inp)))
let other_error_mv = 1000*vecmax(abs(v(xdut.gn) - v(inn)))
if other_error_mv gt gate_error_mv
  let gate_error_mv = other_error_mv
end
print points gate_v input_v gate_error_mv

* Write the sweep with its scale and a header
set wr_singlescale
set wr_vecnames
wrdata tail_voltage.dat v(xdut.tail)
.endc
