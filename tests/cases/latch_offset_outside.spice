* Stand-in latch_test, +60.2 mV offset
.include latch_behavioural.spice

.subckt latch_test INP INN LP LN DIP DIN CK VDD VSS
X1 INP INN LP LN DIP DIN CK VDD VSS latch_behavioural offset=60.2m
.ends latch_test
