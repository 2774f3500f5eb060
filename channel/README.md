# Channel model

The channel is our own model of a line-card trace and a mezzanine connector. It is the subcircuit `channel txp txn rxp rxn` in `channel.spice`, with ground on node 0, and it is written by `gen_channel.py`. The file must not be edited by hand. No compliance with any standard is claimed.

## Structure

From the transmitter pins to the receiver pins the model contains:

- 200 fF of pad and ESD on every pin at both ends, as plain capacitors, because the kit's bondpad model is empty.
- Two uncoupled 50 Ω lossless T lines (rel=10) that carry 430 ps of the flight delay.
- The connector, a 42 Ω, 15 ps section on each pin with an open 55 Ω, 6 ps stub at its trace side.
- A coupled RLGC ladder of 20 π sections that holds the last 150 ps of the trace and all of its loss.

The ladder is 50 Ω in odd mode and 60 Ω in even mode, with k = 0.10 between the two series inductors of a section and a capacitor between the lines at every node. Each series arm has R_DC/20 (1.2 Ω a side in all), the inductance and three R∥L sections with corners at 0.3, 2.5 and 20 GHz, fitted so that R rises as √f. Each shunt has its capacitance to ground and three series R-C branches with corners at 0.5, 5 and 25 GHz, fitted so that G rises with f. At 5 GHz the trace loss is 45 % skin and 55 % dielectric.

The generator computes the mixed-mode S-parameters of exactly the elements it writes (an ABCD cascade, converted with scikit-rf) and scales both loss terms together until SDD21 is −7.0 dB at 5 GHz. The ladder inductance and ground capacitance are set so that both modes have their impedance at 5 GHz after the branches are added.

Note that all of the loss sits in 150 ps of ladder, so the effective loss tangent there is about 0.2. The ladder alone still reflects less than −22 dB up to 20 GHz.

## Results

From an ngspice AC run of `channel.spice` with 100 Ω differential ports:

| frequency | SDD21 | SDD11 |
|---|---|---|
| 1 GHz | −2.3 dB | −21.4 dB |
| 2.5 GHz | −4.2 dB | −15.6 dB |
| 5 GHz | −7.0 dB | −17.0 dB |
| 10 GHz | −13.3 dB | −7.5 dB |
| 20 GHz | −25.3 dB | −10.2 dB |

Above 5 GHz the return loss is set mostly by the 200 fF pads. The plot is `doc/img/channel_loss.png`.

A 1 V differential pulse, 100 ps wide at half height with 25 ps ramps, from 50 Ω a side into 50 Ω a side gives these cursors:

| cursor | value |
|---|---|
| pre-cursor | 0.010 V |
| main | 0.331 V |
| first post-cursor | 0.065 V |
| second post-cursor | 0.024 V |

The lossless flight delay is 595 ps between the pads. The pulse peak arrives 616 ps after the centre of the source pulse.

## Checks and regeneration

`tests/test_channel.py` checks that the committed netlist equals the generator's output, that SDD21 at 5 GHz is −7 ± 0.5 dB in ngspice, that the generator's model agrees with the ngspice AC run, and that the transient pulse response agrees with an inverse FFT of the netlist's S21 (peak within 5 %, peak time within 5 ps, shape within 1 % of the peak). Every ngspice run uses one thread in a temporary folder.

After a change to the generator, run `python3 channel/gen_channel.py` and then `python3 channel/plot_channel.py`, which rewrites the plot.
