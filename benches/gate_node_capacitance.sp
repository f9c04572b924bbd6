* Capacitance at the gate nodes
.option noopiter

* Idle mode with CLK low keeps the series switches closed, so INP and INN see GP and GN
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vclk CLK 0 0
Veq EQ 0 0
Vrm RM 0 0
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator

* Differential drive, so that the capacitance carries the preamplifier's Miller part as kickback does
Vinp INP 0 DC {vcm} AC 0.5
Vinn INN 0 DC {vcm} AC -0.5

.control
set noinit

* Keep the operating point's values, which the AC analysis hides
op
let gate_v = v(xdut.gp)
let cgg_ff = 1e15*@n.xdut.xpair.xma.nsg13_hv_pmos[cgg]
set gate_v = $&gate_v
set cgg_ff = $&cgg_ff

* Capacitance per side at 100 kHz. The source's current flows from INP into it, so a capacitive load
* gives a negative imaginary part
ac lin 1 100k 100k
let gate_v = $gate_v
let cgg_ff = $cgg_ff
let frequency_hz = real(frequency)
let cg_ff = -1e15*imag(i(vinp))/(2*pi*frequency_hz*0.5)
let preamp_gain = abs(v(xdut.dn) - v(xdut.dp))
if cg_ff le 0
  echo Error: the gate node shows $&cg_ff fF, not a capacitance
  quit 1
end
print gate_v cgg_ff cg_ff preamp_gain
.endc
