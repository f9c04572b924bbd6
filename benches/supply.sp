* Mean supply current at a 1 MHz clock
* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vmode MODE 0 {mode}
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vclk CLK 0 PULSE(0 {vdd} 100n 0.1n 0.1n 499.9n 1u)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* A residue of 10 mV that changes sign 1 ns after each rising CLK, so that the decisions alternate
Vinp INP 0 PULSE({vcm - 5m} {vcm + 5m} 101n 1n 1n 999n 2u)
Vinn INN 0 PULSE({vcm + 5m} {vcm - 5m} 101n 1n 1n 999n 2u)

.control
set noinit
op
let m = v(mode)
if m ne 0
  if m ne 1
    if m ne 2
      echo Error: mode is $&m, not 0, 1 or 2
      quit 1
    end
  end
end

* Four cycles after the first rising CLK. A longer step between edges (tstep 5 ns) stalls the transient at
* ff_cold in equalization mode, while the delay's first stage switches
tran 2n 4.1u
let reached = time[length(time) - 1]
if reached < 4.099u
  echo Error: the transient stopped at $&reached s
  quit 1
end

* Every decision must follow the sign of its residue
let half = v(vdd)[0]/2
let k = 1
let wrong = 0
while k < 5
  let at = (k - 1)*1u + 200n
  meas tran p_now find v(outp) at=$&at
  meas tran n_now find v(outn) at=$&at
  let positive = (k - 2*floor(k/2)) = 1
  if positive
    if p_now lt half
      let wrong = wrong + 1
    end
  else
    if n_now lt half
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
if wrong gt 0
  echo Error: $&wrong of the four decisions did not follow the residue
  quit 1
end
meas tran idd avg i(vdd) from=100n to=4.1u
let idd_ua = -1e6*idd
print idd_ua
.endc
