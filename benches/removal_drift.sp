* Removal drift of the plates' common mode
.param vdd=3.3 step=2m residue=-1m period=60n

* Gear integration, a tight truncation error (trtol) and no first Newton solve of the operating point:
* the trapezoidal rule rings, longer steps leave Newton stuck on IBIAS while the delay's slow edge
* switches the COMP_CLK buffer, and ff_cold leaves the first solve in NaN
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Veq EQ 0 0
Vrm RM 0 {vdd}
Vclk CLK 0 PULSE(0 {vdd} {period} 0.1n 0.1n {period/2 - 0.1n} {period})
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* Top plates, sampled at VCM plus and minus half the first residue and left floating before the first rising CLK
Cplp INP BOTP 2p
Cpln INN BOTN 2p
Vsip SIP 0 {vdd/2 + residue/2}
Vsin SIN 0 {vdd/2 - residue/2}
Vsample SAMPLE 0 PWL(0 {vdd} {period - 10n} {vdd} {period - 9.9n} 0)
Ssp INP SIP SAMPLE 0 sample
Ssn INN SIN SAMPLE 0 sample
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e15

* SAR register: holds OUTP-OUTN while RDY and CLK are high
Bbit 0 BIT I = 1m*(v(OUTP) - v(OUTN) - v(BIT))*(v(RDY) > vdd/2 && v(CLK) > vdd/2 ? 1 : 0)
Cbit BIT 0 1p
Rbit BIT 0 1T

* CDAC: from the second rising CLK on, each stored bit moves the bottom plates by step against the decision in 1 ns
Vwin STEPWIN 0 PULSE(0 1 {2*period} 0.1n 0.1n 0.9n {period})
Bdac 0 DAC I = -1p*step/2/1n*(v(BIT) > 0 ? 1 : -1)*v(STEPWIN)
Cdac DAC 0 1p
Rdac DAC 0 1T
Ebotp BOTP 0 DAC 0 1
Ebotn BOTN 0 DAC 0 -1

.control
set noinit

* Ten decisions after the sampling period
let period = @vclk[pulse][6]
let stop = 11*period
tran 1n $&stop
let reached = time[length(time) - 1]
if reached < stop - 1p
  echo Error: the transient stopped at $&reached s
  quit 1
end

* Common mode and difference of the plates 1 ns before each rising CLK, and at the end
let half = v(vdd)[0]/2
let cm = (v(inp) + v(inn))/2
let diff = v(inp) - v(inn)
let at = period - 1n
meas tran cm_start find cm at=$&at
let k = 1
let worst = 0
while k < 11
  let at = (k + 1)*period - 1n
  meas tran cm_now find cm at=$&at
  let drift = 1000*(cm_now - cm_start)
  echo removal_drift: after decision $&k the common mode has moved by $&drift mV
  if abs(drift) > abs(worst)
    let worst = drift
  end
  let k = k + 1
end

* The last decision, against the sign of the plates' difference when COMP_CLK rises for the tenth time.
* A wrong decision earlier in the loop leaves the last residue far from 1 mV, and counts as wrong too.
meas tran last_diff find diff when v(xdut.comp_clk)=$&half rise=10
let at = 10*period + period/2 - 2n
meas tran last_p find v(outp) at=$&at
meas tran last_n find v(outn) at=$&at
let residue_mv = 1000*last_diff
print residue_mv
let right = 0
if abs(residue_mv - 1) < 0.5
  if last_p > half
    if last_n < half
      let right = 1
    end
  end
end
if right = 0
  echo removal_drift: the last decision is wrong or its residue is not 1 mV, so no drift is printed
else
  let drift_mv = abs(worst)
  print drift_mv
end
.endc
