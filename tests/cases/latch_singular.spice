* Stand-in latch_test whose operating point cannot be solved
.include latch_behavioural.spice

.subckt latch_test INP INN LP LN DIP DIN CK VDD VSS
X1 INP INN LP LN DIP DIN CK VDD VSS latch_behavioural
V1 short VSS 1
V2 short VSS 2
.ends latch_test
