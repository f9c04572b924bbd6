* Input-referred noise of the preamplifier
* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

* Idle mode with CLK low, so the series switches are closed and the latch is in reset
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Veq EQ 0 0
Vrm RM 0 0
Vclk CLK 0 0
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* Differential input around vcm
Vin DIFF 0 DC 0 AC 1
Vic CM 0 {vcm}
Einp INP CM DIFF 0 0.5
Einn INN CM DIFF 0 -0.5

.control
set noinit
noise v(xdut.dn, xdut.dp) vin dec 20 1k 10G

* Gain at 1 kHz from the output and input-referred densities, then the integrated output noise over it
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
if gain lt 1
  echo Error: the preamplifier's gain at 1 kHz is $&gain
  quit 1
end
set gain = $&gain
setplot noise2
let gain = $gain
let vn_mv = 1000*onoise_total/gain
let onoise_uv = 1e6*onoise_total
print gain onoise_uv vn_mv
.endc
