* delay_test whose OUT never moves, hand-written: the chain is missing and OUT is held at VDD
.subckt delay_test IN OUT IBIAS VDD VSS
RIN IN VSS 100k
RBIAS IBIAS VSS 100k
ROUT OUT VDD 1k
.ends delay_test
