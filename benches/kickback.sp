* Kickback into the top plates
* Gear integration, a tight truncation error and no first Newton solve, as in the offset bench
.option method=gear noopiter trtol=1

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd/2}
Ibias IBIAS 0 2.5u
Vmode MODE 0 {mode}
Veq EQ 0 {mode == 1 ? vdd : 0}
Vrm RM 0 {mode == 2 ? vdd : 0}
Vclk CLK 0 PULSE(0 {vdd} 10n 0.1n 0.1n 499.9n 1u)
XDUT VDD VSS INP INN VCM IBIAS CLK EQ RM OUTP OUTN RDY comparator
Coutp OUTP 0 5f
Coutn OUTN 0 5f
Crdy RDY 0 5f

* Top plates of 2 pF, sampled at vcm plus and minus vid/2 through 100 ohm and left floating 2 ns before CLK rises
Cplp INP 0 2p
Cpln INN 0 2p
Vsip SIP 0 {vcm + vid/2}
Vsin SIN 0 {vcm - vid/2}
Vsample SAMPLE 0 PWL(0 {vdd} 7.9n {vdd} 8n 0)
Ssp INP SIP SAMPLE 0 sample
Ssn INN SIN SAMPLE 0 sample
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e15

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

* One full cycle from the first rising CLK, which reconnects the gates in modes 1 and 2
tran 1n 1011n
let reached = time[length(time) - 1]
if reached < 1010.9n
  echo Error: the transient stopped at $&reached s
  quit 1
end

* Largest move of the plates' difference from its held value, 1 ns before CLK rises until 1 ns before the next
let half = v(vdd)[0]/2
let tenth = half/5
let diff = v(inp) - v(inn)
meas tran held find diff at=9n
meas tran high max diff from=9n to=1009n
meas tran low min diff from=9n to=1009n
let kick_mv = 1000*max(abs(high - held), abs(low - held))

* Reconnection loss: the fraction of the held difference gone when COMP_CLK reaches 10% of VDD
meas tran start_at when v(xdut.comp_clk)=$&tenth rise=1
meas tran compared find diff at=$&start_at
let alpha = (held - compared)/held
print kick_mv alpha
.endc
