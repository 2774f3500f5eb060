* ctle: behavioural stand-in for testbenches, never part of the signed-off lane

* The zero sits at 1.5 GHz rather than 1 GHz, because 1 GHz with poles at 5 and 12 GHz
* peaks 10.4 dB at 5 GHz. At 1.5 GHz the peaking is 7.1 dB, as planned for the real stage.
.subckt ctle inp inn outp outn vcc vss vbn gain=0.708 fz=1.5e9 fp1=5e9 fp2=12e9 vlim=0.5
Cinp inp vss 20f
Cinn inn vss 20f

* ZERO AND FIRST POLE
Blow1 vss low1 I = {2*3.14159265*fp1*1p}*(v(inp,inn) - v(low1,vss))
Clow1 low1 vss 1p
Bpeak peak vss V = v(low1,vss) + {fp1/fz}*(v(inp,inn) - v(low1,vss))

* SECOND POLE
Blow2 vss low2 I = {2*3.14159265*fp2*1p}*(v(peak,vss) - v(low2,vss))
Clow2 low2 vss 1p

* OUTPUT AT VCC - 0.4 V
* The limit x/(1 + (x/vlim)^4)^(1/4) keeps the outer levels within about 3 % up to 0.3 V,
* where a tanh of the same ceiling would already compress them by 10 %.
Elinear linear vss low2 vss {gain}
Vcenter vcc center 0.4
Bop outp center V = 0.5*v(linear,vss)/pow(1 + pow(v(linear,vss)*v(linear,vss)/{vlim*vlim}, 2), 0.25)
Bon outn center V = -0.5*v(linear,vss)/pow(1 + pow(v(linear,vss)*v(linear,vss)/{vlim*vlim}, 2), 0.25)
.ends ctle
