* Ideal-line stand-in for delay_test, hand-written: no devices, and no delay_test of its own
* OUT is the inverse of IN after rise when IN rises and after fall when IN falls. Each line is matched, so
* its far end repeats IN exactly rise or fall later, and OUT follows the later line on one edge and the
* earlier on the other.
.subckt delay_lines IN OUT IBIAS VDD VSS rise=40n fall=25n
TR IN VSS LR VSS Z0=1k TD={rise}
RR LR VSS 1k
TF IN VSS LF VSS Z0=1k TD={fall}
RF LF VSS 1k
BOUT OUT VSS V = v(VDD) - v(VSS) - ({rise} > {fall} ? min(v(LR), v(LF)) : max(v(LR), v(LF)))
RBIAS IBIAS VSS 100k
.ends delay_lines
