* Flat comparator netlist with extracted pieces of GP and GN and one MOSFET line, for the stress rewrite
* Written by hand. Only its connections matter: it is not meant to be simulated.
.subckt comparator VDD VSS INP INN GP GN
X1 DP GP__1 TAIL VDD sg13_hv_pmos w=10u l=1u ng=4
X2 DP GP__2 TAIL VDD sg13_hv_pmos w=10u l=1u ng=4
X3 DN GN TAIL VDD sg13_hv_pmos w=10u l=1u ng=4
M4 DN GN__1 TAIL VDD sg13_hv_pmos w=10u l=1u ng=4
X9 DP VDD TAIL VDD sg13_hv_pmos w=2.5u l=1u ng=1
X5 GP VP VDD VDD sg13_hv_pmos w=2u l=0.5u ng=2
X6 DN GPX TAIL VDD sg13_hv_pmos w=1u l=1u ng=1
X7 DP GP VSS VSS sg13_hv_nmos w=1u l=1u ng=1
R1 GP GP__1 10
R2 GP GP__2 10
R3 GN GN__1 10
C1 GP 0 1f
C2 GPX 0 1f
.ends comparator
