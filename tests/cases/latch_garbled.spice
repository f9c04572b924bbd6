* Stand-in latch_test, cut off in the middle
.include latch_behavioural.spice

.subckt latch_test INP INN LP LN DIP DIN CK VDD VSS
X1 INP INN LP LN DIP DIN CK VDD VSS latch_behav
