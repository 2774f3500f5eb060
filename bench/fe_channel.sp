front end: PRBS7 PAM4 through the channel, termination and CTLE
.include corner.spice
.include cells.spice
.include ../channel/channel.spice
.param code=12 amp={0.8/3}

* SUPPLIES AND BIAS
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iref vcc iref 100u
xbias iref vbn vcc 0 bias

* BENCH TRANSMITTER
* Thevenin 1.6 Vppd behind 50 ohm a side, 25 ps ramps, the first 72 Gray-coded symbols of PRBS7
* after one UI at the mid level.
vdata data 0 pwl(0 0 87.5p 0 112.5p {1*amp} 187.5p {1*amp} 212.5p {1*amp} 287.5p {1*amp} 312.5p {1*amp}
+ 387.5p {1*amp} 412.5p {3*amp} 487.5p {3*amp} 512.5p {-3*amp} 587.5p {-3*amp} 612.5p {-3*amp}
+ 687.5p {-3*amp} 712.5p {-1*amp} 787.5p {-1*amp} 812.5p {-3*amp} 887.5p {-3*amp} 912.5p {-3*amp}
+ 987.5p {-3*amp} 1012.5p {-1*amp} 1087.5p {-1*amp} 1112.5p {3*amp} 1187.5p {3*amp} 1212.5p {-3*amp}
+ 1287.5p {-3*amp} 1312.5p {-1*amp} 1387.5p {-1*amp} 1412.5p {-1*amp} 1487.5p {-1*amp}
+ 1512.5p {-3*amp} 1587.5p {-3*amp} 1612.5p {-1*amp} 1687.5p {-1*amp} 1712.5p {1*amp}
+ 1787.5p {1*amp} 1812.5p {3*amp} 1887.5p {3*amp} 1912.5p {-1*amp} 1987.5p {-1*amp}
+ 2012.5p {-3*amp} 2087.5p {-3*amp} 2112.5p {-1*amp} 2187.5p {-1*amp} 2212.5p {-1*amp}
+ 2287.5p {-1*amp} 2312.5p {3*amp} 2387.5p {3*amp} 2412.5p {-1*amp} 2487.5p {-1*amp}
+ 2512.5p {1*amp} 2587.5p {1*amp} 2612.5p {-1*amp} 2687.5p {-1*amp} 2712.5p {-1*amp}
+ 2787.5p {-1*amp} 2812.5p {-3*amp} 2887.5p {-3*amp} 2912.5p {1*amp} 2987.5p {1*amp}
+ 3012.5p {1*amp} 3087.5p {1*amp} 3112.5p {3*amp} 3187.5p {3*amp} 3212.5p {3*amp} 3287.5p {3*amp}
+ 3312.5p {-3*amp} 3387.5p {-3*amp} 3412.5p {-1*amp} 3487.5p {-1*amp} 3512.5p {1*amp}
+ 3587.5p {1*amp} 3612.5p {-3*amp} 3687.5p {-3*amp} 3712.5p {-1*amp} 3787.5p {-1*amp}
+ 3812.5p {-3*amp} 3887.5p {-3*amp} 3912.5p {3*amp} 3987.5p {3*amp} 4012.5p {-1*amp}
+ 4087.5p {-1*amp} 4112.5p {3*amp} 4187.5p {3*amp} 4212.5p {1*amp} 4287.5p {1*amp} 4312.5p {-1*amp}
+ 4387.5p {-1*amp} 4412.5p {-1*amp} 4487.5p {-1*amp} 4512.5p {3*amp} 4587.5p {3*amp}
+ 4612.5p {1*amp} 4687.5p {1*amp} 4712.5p {1*amp} 4787.5p {1*amp} 4812.5p {-1*amp} 4887.5p {-1*amp}
+ 4912.5p {3*amp} 4987.5p {3*amp} 5012.5p {-3*amp} 5087.5p {-3*amp} 5112.5p {1*amp} 5187.5p {1*amp}
+ 5212.5p {-1*amp} 5287.5p {-1*amp} 5312.5p {-3*amp} 5387.5p {-3*amp} 5412.5p {3*amp}
+ 5487.5p {3*amp} 5512.5p {1*amp} 5587.5p {1*amp} 5612.5p {3*amp} 5687.5p {3*amp} 5712.5p {1*amp}
+ 5787.5p {1*amp} 5812.5p {3*amp} 5887.5p {3*amp} 5912.5p {-1*amp} 5987.5p {-1*amp} 6012.5p {3*amp}
+ 6087.5p {3*amp} 6112.5p {-1*amp} 6187.5p {-1*amp} 6212.5p {-1*amp} 6287.5p {-1*amp}
+ 6312.5p {-1*amp} 6387.5p {-1*amp} 6412.5p {-1*amp} 6487.5p {-1*amp} 6512.5p {1*amp}
+ 6587.5p {1*amp} 6612.5p {1*amp} 6687.5p {1*amp} 6712.5p {1*amp} 6787.5p {1*amp} 6812.5p {-3*amp}
+ 6887.5p {-3*amp} 6912.5p {-3*amp} 6987.5p {-3*amp} 7012.5p {-3*amp} 7087.5p {-3*amp}
+ 7112.5p {3*amp} 7187.5p {3*amp} 7212.5p {-3*amp} 7300.0p {-3*amp})
bsrcp srcp 0 v=v(data)/2
bsrcn srcn 0 v=-v(data)/2
rsrcp srcp blkp 50
rsrcn srcn blkn 50
cblkp blkp txp 1u
cblkn blkn txn 1u
xchannel txp txn rxp rxn channel

* TRIM CODE
vtrim0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* DEVICE UNDER TEST
xterm rxp rxn trim0 trim1 trim2 trim3 trim4 vcc vdd 0 term
xctle rxp rxn outp outn vcc 0 vbn ctle

* OUTPUT LOAD
.subckt loadpair inp inn vcc vss vbn
xqp cp inp e vss npn13G2 Nx=1
xqn cn inn e vss npn13G2 Nx=1
xrp vcc cp vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xrn vcc cn vss rppd w=2e-6 l=2.3e-6 m=1 b=0
xqt e vbn t vss npn13G2 Nx=2
xrt t vss vss rppd w=2e-6 l=0.5e-6 m=1 b=0
.ends
xload1 outp outn vcc 0 vbn loadpair
xload2 outp outn vcc 0 vbn loadpair
xload3 outp outn vcc 0 vbn loadpair
xload4 outp outn vcc 0 vbn loadpair
xwirep outp 0 cparasitic C=20f
xwiren outn 0 cparasitic C=20f

.control
tran 1p 7.9n
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
* Levels 0 to 3 stand for -3, -1, +1 and +3.
compose levels values 2 2 2 3 0 0 1 0 0 1 3 0 1 1 0 1 2 3 1 0 1 1 3 1 2 1 1 0 2 2 3 3 0 1 2 0 1 0 3 1 3 2 1 1 3 2 2 1 3 0 2 1 0 3 2 3 2 3 1 3 1 1 1 1 2 2 2 0 0 0 3 0

* EYE SEARCH
* Symbols 10 to 69 are sampled at one phase, 2 ps steps over a UI after the channel delay. The best phase
* has the largest smallest eye, and its level means give the spacing.
let best_eye = -1
let best_phase = 0
let phase = 560
while phase lt 660
  let low3 = 1
  let high1 = -1
  let low1 = 1
  let highm1 = -1
  let lowm1 = 1
  let highm3 = -1
  let k = 10
  while k lt 70
    let value = vout[k*100 + 100 + phase]
    let level = levels[k]
    if level = 3
      if value lt low3
        let low3 = value
      end
    end
    if level = 2
      if value gt high1
        let high1 = value
      end
      if value lt low1
        let low1 = value
      end
    end
    if level = 1
      if value gt highm1
        let highm1 = value
      end
      if value lt lowm1
        let lowm1 = value
      end
    end
    if level = 0
      if value gt highm3
        let highm3 = value
      end
    end
    let k = k + 1
  end
  let eye_upper = low3 - high1
  let eye_middle = low1 - highm1
  let eye_lower = lowm1 - highm3
  let smallest = eye_upper
  if eye_middle lt smallest
    let smallest = eye_middle
  end
  if eye_lower lt smallest
    let smallest = eye_lower
  end
  if smallest gt best_eye
    let best_eye = smallest
    let best_phase = phase
    let best_upper = eye_upper
    let best_middle = eye_middle
    let best_lower = eye_lower
  end
  let phase = phase + 2
end

* LEVEL MEANS AT THE BEST PHASE
let sum3 = 0
let sum1 = 0
let summ1 = 0
let summ3 = 0
let count3 = 0
let count1 = 0
let countm1 = 0
let countm3 = 0
let k = 10
while k lt 70
  let value = vout[k*100 + 100 + best_phase]
  let level = levels[k]
  if level = 3
    let sum3 = sum3 + value
    let count3 = count3 + 1
  end
  if level = 2
    let sum1 = sum1 + value
    let count1 = count1 + 1
  end
  if level = 1
    let summ1 = summ1 + value
    let countm1 = countm1 + 1
  end
  if level = 0
    let summ3 = summ3 + value
    let countm3 = countm3 + 1
  end
  let k = k + 1
end
let level_p3_mv = 1e3*sum3/count3
let level_p1_mv = 1e3*sum1/count1
let level_m1_mv = 1e3*summ1/countm1
let level_m3_mv = 1e3*summ3/countm3
let spacing_mv = (level_p3_mv - level_m3_mv)/3
let eye_min_mv = 1e3*best_eye
let eye_upper_mv = 1e3*best_upper
let eye_middle_mv = 1e3*best_middle
let eye_lower_mv = 1e3*best_lower
let sample_phase_ps = best_phase
print level_p3_mv level_p1_mv level_m1_mv level_m3_mv spacing_mv
print eye_min_mv eye_upper_mv eye_middle_mv eye_lower_mv sample_phase_ps
.endc
.end
