* ps: behavioural stand-in for testbenches, never part of the signed-off lane

* RC stage with a controlled conductance, re-limited at its input
.subckt bh_ps_stage in out speed vss
Bstage vss out I = v(speed,vss)*(tanh(6*v(in,vss)) - v(out,vss))
Cstage out vss 1f
Rstage out vss 1e9
.ends bh_ps_stage

* A fixed line is followed by 36 re-limiting RC stages, so every clock edge is really delayed and
* several periods are in flight at once. A stage time constant above about 12 ps swallows the
* 50 ps pulses, which is why part of the delay sits in the line. The kick acts on all stages at
* the same moment, unlike the real cells, where each one is switched as the chosen edge passes it.
.subckt ps inp inn outp outn ctlp ctln kickp kickn vcc vss vbn
+ tbase=300p gain=200p tkick=50p ctlmax=0.35 tline=160p kstage=0.707 tfixed=5.6p
Cinp inp vss 10f
Cinn inn vss 10f
Cctlp ctlp vss 10f
Cctln ctln vss 10f
Ckickp kickp vss 10f
Ckickn kickn vss 10f

* STAGE CONDUCTANCE
Bkick kick vss V = 0.5*(1 + tanh(20*v(kickp,kickn)))
Bspeed speed vss V = {1f*36*kstage}/({tbase - tline - tfixed}
+ + {gain}*min(max(v(ctlp,ctln), -{ctlmax}), {ctlmax}) + {tkick}*v(kick,vss))

* FIXED LINE
Bedge vss edge I = 0.25m*(tanh(20*v(inp,inn)) - v(edge,vss))
Cedge edge vss 1f
Redge edge vss 1e12
Esend send vss edge vss 1
Tline send vss tap0 vss z0=50 td={tline} rel=10
Rline tap0 vss 50

* CHAIN
Xstage1 tap0 tap1 speed vss bh_ps_stage
Xstage2 tap1 tap2 speed vss bh_ps_stage
Xstage3 tap2 tap3 speed vss bh_ps_stage
Xstage4 tap3 tap4 speed vss bh_ps_stage
Xstage5 tap4 tap5 speed vss bh_ps_stage
Xstage6 tap5 tap6 speed vss bh_ps_stage
Xstage7 tap6 tap7 speed vss bh_ps_stage
Xstage8 tap7 tap8 speed vss bh_ps_stage
Xstage9 tap8 tap9 speed vss bh_ps_stage
Xstage10 tap9 tap10 speed vss bh_ps_stage
Xstage11 tap10 tap11 speed vss bh_ps_stage
Xstage12 tap11 tap12 speed vss bh_ps_stage
Xstage13 tap12 tap13 speed vss bh_ps_stage
Xstage14 tap13 tap14 speed vss bh_ps_stage
Xstage15 tap14 tap15 speed vss bh_ps_stage
Xstage16 tap15 tap16 speed vss bh_ps_stage
Xstage17 tap16 tap17 speed vss bh_ps_stage
Xstage18 tap17 tap18 speed vss bh_ps_stage
Xstage19 tap18 tap19 speed vss bh_ps_stage
Xstage20 tap19 tap20 speed vss bh_ps_stage
Xstage21 tap20 tap21 speed vss bh_ps_stage
Xstage22 tap21 tap22 speed vss bh_ps_stage
Xstage23 tap22 tap23 speed vss bh_ps_stage
Xstage24 tap23 tap24 speed vss bh_ps_stage
Xstage25 tap24 tap25 speed vss bh_ps_stage
Xstage26 tap25 tap26 speed vss bh_ps_stage
Xstage27 tap26 tap27 speed vss bh_ps_stage
Xstage28 tap27 tap28 speed vss bh_ps_stage
Xstage29 tap28 tap29 speed vss bh_ps_stage
Xstage30 tap29 tap30 speed vss bh_ps_stage
Xstage31 tap30 tap31 speed vss bh_ps_stage
Xstage32 tap31 tap32 speed vss bh_ps_stage
Xstage33 tap32 tap33 speed vss bh_ps_stage
Xstage34 tap33 tap34 speed vss bh_ps_stage
Xstage35 tap34 tap35 speed vss bh_ps_stage
Xstage36 tap35 tap36 speed vss bh_ps_stage

* CML OUTPUT
Bop op vss V = v(vcc,vss) - 0.15*(1 - tanh(3*v(tap36,vss)))
Bon on vss V = v(vcc,vss) - 0.15*(1 + tanh(3*v(tap36,vss)))
Rop op outp 50
Ron on outn 50
.ends ps
