* Stand-in latch_test, +23.4 mV offset
.include latch_behavioural.spice

.subckt latch_test INP INN LP LN DIP DIN CK VDD VSS
X1 INP INN LP LN DIP DIN CK VDD VSS latch_behavioural offset=23.4m
.ends latch_test
