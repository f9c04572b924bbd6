* Behavioural latch
.subckt latch_behavioural INP INN LP LN DIP DIN CK VDD VSS offset=0
* Hold LP and LN at VDD while CK is low, then pull one down by the sign of INP-INN-offset
Bon on VSS V = 0.5*(1 + tanh(20*(V(CK,VSS) - 0.5*V(VDD,VSS))))
Bsign sign VSS V = tanh(1e8*(V(INP,INN) - {offset}))
Blp LP VSS V = V(VDD,VSS)*(1 - 0.5*V(on,VSS)*(1 + V(sign,VSS)))
Bln LN VSS V = V(VDD,VSS)*(1 - 0.5*V(on,VSS)*(1 - V(sign,VSS)))
Rdip DIP VDD 10k
Rdin DIN VDD 10k
.ends latch_behavioural
