* term: behavioural stand-in for testbenches, never part of the signed-off lane

* The trim inputs are not used. The stand-in is 50 ohm at every code.
.subckt term rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd vss
Bvtt vtt vss V = v(vcc,vss) - 0.5
Rp rxp vtt 50
Rn rxn vtt 50
.ends term
