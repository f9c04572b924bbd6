* Stress model pulse: 1.1 V source-to-gate on the GP device for 1 us
.option method=gear
Vs S 0 2.2
Vd D 0 0
Vgp GP 0 PWL(0 2.2 10n 2.2 10.1n 1.1 1010n 1.1 1010.1n 2.2)
Vgn GN 0 3.3
XDUT GP GN S D stress_pulse

.control
set noinit
tran 0.1n 1010n 0 1n
meas tran shift_gp find v(xdut.pawtile_shift_gp1) at=1010n
meas tran shift_gn find v(xdut.pawtile_shift_gn1) at=1010n
let lift = v(xdut.pawtile_gate_gp1) - v(gp)
meas tran lift_gp find lift at=1010n
let stress = v(s) - v(gp)
meas tran stress_start find stress at=10.1n
.endc
