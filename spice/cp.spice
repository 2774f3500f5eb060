.subckt cp u1p u1n u2p u2n u3p u3n u4p u4n rst hold trim0 trim1 trim2 trim3 trim4 ctlp ctln vcc vdd vss vbn
* Differential pump after Bulzacchelli, section 5.1, with the idle current dumped

* BUFFER
* Placed first, so that a mismatch sample draws the same buffer here as in the block decks
* that drive it alone after the bias cell.
xbuf polep polen ctlp ctln vcc vss vbn cp_buf

* PUMP
* U1, U4 high: control down, clock earlier. U2, U3 high: control up.
xpump u1p u1n u2p u2n u3p u3n u4p u4n hold intp intn vcc vdd vss vbn cp_pump

* INTEGRATOR
* intp and intn keep these names because the lane sets them by .ic.
xint rst intp intn vcc vss cp_int

* POLES
xpoles intp intn polep polen vcc vss cp_poles

* DETECTOR TRIM
* A higher PD_TRIM code sinks more from intn, which moves the lock later. It runs
* whether or not the pump is held, so the logic holds the pump only at code 0.
xtrim trim0 trim1 trim2 trim3 trim4 vcc vdd vss vbn intp intn cp_trim

.ends cp
