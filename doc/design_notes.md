# omegaxl design notes

## Loop study

The loop study (`model/loop_study.py`) is a behavioural model of the channel at the period timing of the
architecture: the mass with its spring and damping, the parallel-plate sense and force electrodes driven by
the actual electrode voltages, the charge amplifier with CDS, the active lead
y[n] = c y[n-1] + A (x[n] - b x[n-1]), the one-bit quantizer with its input noise, last-bit band and offset,
and the half-period force. The first sample sits at D_S - 10 ns with D_S = 285 ns.

A first-order lead cannot hold its output with a pole near DC, because a pole at c close to 1 adds a third
integrator to the two of the mass and the loop goes unstable (c = 0.9 gives a limit cycle of several volts in
the study). The best first-order choices lie at c of 0 or below, with the zero moved to b of about 0.6, and the
lead is built with c = 0.

Figures of `python3 model/loop_study.py` with its defaults (the chosen lead A = 20, b = 0.6, c = 0 and a CDS
gain of 0.6), over 4000 measured cycles after 400 settling cycles, at the first cut's timing (D_S = 260 ns):

| Quantity | Figure |
|---|---|
| Density difference, noiseless | 0.4903 |
| DC loop gain estimate, noiseless | 50 |
| Limit cycle at the quantizer | 10.3 mV rms |
| With a last-bit band of +-1 mV | 0.4887 |
| With 1 mV rms quantizer noise | 0.4901 |
| With 0.031 aF/rtHz electronic noise (the budget) | 0.420 |
| With 0.05 aF/rtHz electronic noise (the limit) | 0.393 |
| With Brownian noise | 0.4911 |
| Cycles until the running density holds within 0.02 | 100 |

The electronic noise lowers the relay's slow gain, as design review R4 found. The transistor runs are
noiseless, so the channel rows see the deterministic loop.

### Rerun on the measured chain

The study was run again with the figures that the `chain` bench measured in place (next section), each with
its own corner's A, b, c, CDS gain and offset at YP - YN. Commands, from `model/`:
`python3 loop_study.py --lead 20.36 0.5959 0.01219 --cds-gain 0.7098 --offset-mv 1.551` (tt),
`--lead 19.8 0.5929 -0.0003015 --cds-gain 0.6064 --offset-mv 0.8516` (ss_cold) and
`--lead 20.47 0.5963 0.01712 --cds-gain 0.7716 --offset-mv 5.644` (ff_hot).

| Chain figures of | Density difference, noiseless | Limit cycle at +1 g / -1 g | Cycles to settle |
|---|---|---|---|
| tt | 0.4943 | 4.05 / 11.29 mV rms | 100 |
| ss_cold | 0.4946 | 3.36 / 9.48 mV rms | 100 |
| ff_hot | 0.4919 | 9.12 / 14.37 mV rms | 100 |

The DC loop gain estimate is 87 at tt, 92 at ss_cold and 61 at ff_hot, and ff_hot, with the largest offset
(5.6 mV), reads 0.0025 less density difference. The loop settles into one of two patterns, one with about 9 to
14 mV rms at the quantizer and a tighter one near 3 to 4 mV. At +1 g the tight one appears whenever the offset
is slightly positive and small, and the study's own choice at
D_S = 285 ns gives 9.8 and 8.2 mV. The 10 mV that the quantizer's band and noise budget assume therefore does
not hold in every pattern, whatever the chain's gain. The measured overdrive (0.026 mV at tt) is far below
either pattern, so the density difference stays between 0.491 and 0.495 in the study.

## Gain chain

The `chain` bench runs the charge amplifier, the CDS and the core with the real phase generator and the bias
block, with the mass node loaded as in the channel, and steps a known charge onto MASS through a MIM
capacitor. It fits A, b and c from several periods and reads the offset at YP - YN for zero charge.

| Figure | tt | ss_cold | ff_hot | tt, 8 mismatch samples |
|---|---|---|---|---|
| A | 20.36 | 19.80 | 20.47 | 20.08 to 20.56 |
| b | 0.5959 | 0.5929 | 0.5963 | 0.593 to 0.600 |
| c | 0.012 | 0.000 | 0.017 | 0.011 to 0.013 |
| CDS divider | 0.701 | 0.678 | 0.701 | 0.700 to 0.705 |
| CDS gain (x per charge, times 2.15 fF) | 0.710 | 0.606 | 0.772 | 0.701 to 0.722 |
| Offset at YP - YN, zero charge | 1.55 mV | 0.85 mV | 5.64 mV | -2.56 to +5.63 mV |
| Settling time constant after the sense step | 40.9 ns | 28.1 ns | 37.8 ns | 38.5 to 42.5 ns |
| Settling time constant with Cs clamped | 48.0 ns | 58.0 ns | 41.6 ns | 45.8 to 51.0 ns |
| Reset opening to first sample | 4.87 tau | 4.70 tau | 4.69 tau | 4.63 to 5.08 tau |
| Sense step to second sample | 5.00 tau | 5.40 tau | 6.78 tau | 4.86 to 5.42 tau |

These figures come from `signoff sim` runs of the `chain` bench on the schematic netlists of the commit that
added row noise_low_hot. The
first cut of the charge amplifier settled too slowly with the CDS capacitor clamped (42 to 67 ns), so the
first window missed its 4.6 tau, and its own gain at ss_cold was 0.81 of ideal, which left the CDS gain at
0.54. Three changes closed both. The input pair is twice as wide at half the length (80/0.25 um), which keeps
its gate area for flicker noise and raises gm near weak inversion. Each output cascode has a one-transistor
booster, which lifts the sense-phase loop gain at ss_cold. The cascode bias references are resistor-degenerated
replicas (rppd in series with rhigh), which put the input drains about 0.55 V above ground and the fold nodes about
0.27 V below VDD at tt. At 1.08 V and 85 C that leaves XMFA 36 to 40 mV and XMCA 25 to 31 mV above vdsat
with typical, slow and fast transistors, at the running output common mode.
The CDS clamp PMOS sits in a well on VCM, so that it conducts at 1.08 V and -40 C, and the D_S delay grew from
204 ns to 217 ns of RC to give the first window a few more ns. The CMFB's sense capacitors went from 10 fF to
5 fF, which loads the sense phase less. The chain deck keeps ngspice's Sparse solver with chgtol 1e-15 C,
since KLU left 0.1 mV steps on the held lead inputs at ff_hot and moved b.

## Lead

Cin stays on the CDS output, and Cb has its own plate that follows XP while the lead tracks. During the force
window (FW high) the lead auto-zeroes: the amplifier runs in unity feedback, the output plate of CF goes to
VCM, and XP and XN are cleared to VCM. Cb keeps x[n-1] on its floating plate, so in the next tracking phase
A = (Cin + Cb)/CF, b = Cb/(Cin + Cb) and c is near 0, because CF is reset every period. None of these depends
on the parasitics at XP, which is what made b collapse in the first cut. The unit is the smallest MIM (2.13 fF):
9 units of Cin and 13 of Cb over one unit of CF, a ratio of 22 that reads 20 in place, since the tracking loop
crosses over near 2.4 MHz. A small gate block inside the lead turns FW and EN into non-overlapping tracking and
auto-zero phases, and LD and LD_N from the phase generator now drive only their wire load.

The switch that closes the auto-zero feedback (XSZP, XSZN) and the track switch on Cb's plate (XSHP, XSHN) have
their wells on VCM rather than VDD. They pass 0.6 V, so a well on VDD raised their thresholds through the body
effect by more at 1.32 V than at 1.08 V, and the switch resistance added a pole to the auto-zero loop. The phase
margin of the lead stage, worst of tracking, holding and auto-zero, differential and common mode, is 73.5 degrees
at tt, 72.0 at ss_cold and 75.8 at ff_hot, all in the tracking loop, and the auto-zero loop has 79.1 at ss_cold
(bench `loopgain`, lead deck, on this commit's netlists). The
quantizer bench on the new core reads an overdrive of 0.026 mV at tt, which is the search's floor and is now
reported as the search step.

## Phase generator

D_F comes from a 54 kOhm rppd charging a 600 fF MIM from the gated clock. One comparator reads the ramp at half
VDD, so both clock edges use the same ramp and comparator, and a second comparator on the same ramp at 0.68 VDD
opens the reset about 20 ns later. D_S comes from a 204 kOhm rppd and a 1 pF MIM whose ramp restarts on each
clock edge, read by two matched comparators at 0.666 and 0.68 VDD for the first sample and the sense step. The
thresholds come from one rhigh divider of VDD, switched off while EN is low, and every comparator runs from the
bias block's ID sink. The short delays (the late clock, the reset-to-CDS gap, the LD-to-STB gap) are small
rppd-MIM stages read by gates, and the outputs are slew-limited gates.

| Figure (bench `phases`, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| D_F after CLK rising / falling | 30.57 / 29.27 ns | 36.94 / 35.80 ns | 25.20 / 24.00 ns |
| D_S after CLK rising / falling | 296.20 / 295.85 ns | 349.34 / 349.03 ns | 244.39 / 244.12 ns |
| Reset opens / first sample, after CLK rising | 52.3 / 285.8 ns | 63.3 / 335.7 ns | 42.8 / 237.8 ns |
| Second sample / reset closes / strobe, after CLK falling | 0.63 / 5.74 / 11.6 ns | 1.06 / 9.59 / 18.2 ns | 0.44 / 3.87 / 8.5 ns |
| Smallest ordering margin | 5.04 ns | 7.39 ns | 3.37 ns |
| Power | 14.3 uW | 9.9 uW | 21.0 uW |
| Accepted timepoints a period, block alone | 1138 | 1110 | 1127 |

The block has 94 transistors against the plan's 80, and the strobe comes at CLK falling + 18.2 ns at ss_cold
against the table's 15 ns, which still leaves the bit 17.6 ns before the force window opens. The bench runs
with chgtol 1e-15 C, which costs about 30 % more timepoints than ngspice's default but lets the step shrink
ahead of the D_S comparator's slow edge.

## Drivers

The plan's stacked shifter, with PMOS wells at VDDH and gates between a mid-rail and VDDH, cannot meet the
3.3 V limit once drain-to-bulk and source-to-bulk are counted: HV NMOS bulks sit at VSS and PMOS wells at VDDH,
so any node that swings from 0 to 3.6 V puts 3.6 V from drain to bulk on one of them. The drivers therefore take
one drive rail, one HV PMOS drop below VDDH, with a 0.15/200 um NMOS bleed and 1 pF of MIM. It is made from VDDH
alone, so it holds with EN low and with VDD or VFB absent, and sits at 2.56 V at tt, 2.17 V at ss_cold and
2.95 V at ff_hot. The level shifters are plain cross-coupled latches on that rail, with their PMOS wells on the
rail. The force switches have their wells on VFB, so VFB at 0 V stresses nothing, and VFB carries only the
electrodes' charge. A ratioed stage sets the park node when EN is low or VDD is gone, followed by two
inverters.

The sense latch pulls its falling node down before the other node rises, so each sense switch opens before
its partner closes. In the force latches the pull-up of the idle node, which closes the VCM switch, takes its
gate from the VFB switch gate through a slow inverter (a 0.3/2 um NMOS). The VCM switch therefore closes only
after the VFB switch has opened, and the pull-up can be strong enough for the slow, hot corner without
closing the break-before-make gap at the fast, cold one. The active node's pull-up stays weak (0.4/1 um), so
the reset wins quickly and FTOP rises about as late as it falls. SNS and BIT each drive one small inverter,
and FW drives one inverter and the shared 8 um set NMOS, so the phase generator sees about the load it had
(the `phases` bench's loads follow these inputs).

Each electrode settles in two parts. Its switch closes 2 to 4 ns after the input edge. Each step then pulls
VCM by 25 to 50 mV, and VCM recovers through its 1 kOhm source and about 2 pF of decoupling with a time
constant near 2.8 ns at ss and 85 C. That recovery takes about 6 ns of the 10 ns, so only an early
switch helps. The shared VCM series switch (32 um) keeps VCM and the switches' common node together.

The figures below come from `signoff sim signoff/omegaxl.toml drivers` and `signoff sim
signoff/omegaxl.toml powerup` on this commit's netlists, which run the 85 C rows at ss_cold.

| Figure (bench `drivers`, schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Largest voltage between two terminals of an HV device | 2.840 V | 2.802 V | 3.216 V |
| Slowest electrode settling to 1 % | 7.44 ns | 8.82 ns | 6.80 ns |
| Slowest electrode settling to 1 % at 85 C | | 9.51 ns | |
| Break-before-make gap, force electrodes | 1.17 ns | 1.50 ns | 0.96 ns |
| FW edge delay mismatch | 0.07 ns | 0.25 ns | 0.23 ns |
| Power from VDDH / from VFB | 2.52 / 0.65 uW | 1.81 / 0.65 uW | 3.57 / 0.65 uW |
| Lowest drive rail while running | 2.30 V | 2.00 V | 2.58 V |
| Largest electrode voltage while VDD is missing (bench `powerup`) | 0.0044 mV | 0.0051 mV | 0.0037 mV |

The drivers bench runs three copies in one deck: in normal operation, with VFB at 0 V, and with VDD at 0 V.
It powers the block from the corner's VDD. Figures of earlier commits came from a deck that held the block's
VDD at 1.2 V at every corner while its inputs swung to the corner's VDD, so they are not comparable, and at
1.08 V that deck read the slow cases 0.5 to 0.9 ns too fast. While EN is low and the phases run, the
electrodes take a kick of 23 to 48 mV at each SNS edge, which no row covers. The current from VFB 1 to 2 us
after EN falls is at most 2.6 nA except at 85 C with VDDH at 3.0 V. There the rail sits 0.3 to 0.55 V below
VFB, the parked VFB switches leak, and the current is 39 to 57 nA. The rail bleed adds 0.2 to
0.33 uA from VDDH in power-down. With VDD missing, the charge amplifier draws
12 to 24 uA from VCM into the unpowered VDD rail, through PMOS junctions whose wells sit on VDD.

## Noise

The noise bench is an estimate from .noise, folded by CDS, the lead's auto-zero and sampling, since ngspice
has no periodic noise analysis and its devices are silent in transient. One deck holds the charge amplifier in
its sense configuration, the core tracking through its own CDS capacitors, the core auto-zeroing and the
quantizer alone. The lead's noise is referred back to XP through the lead's in-band gain A(1 - b)/(1 - c), with
the measured A and the rows' b = 0.6 and c = 0, and from XP to the mass through the measured charge gain. The
noise stored on the virtual ground when the auto-zero opens is most of the lead's share. Nodes that the
switched network sets by charge get a noiseless DC path (a gyrator of two transconductors around a large
capacitor), which is open above a fraction of a hertz.

The charge amplifier takes its reference current from the bias block, and its mass sees what it sees in the
channel: the drivers in the sense state, the sensor at rest through 500 Ohm with 100 fF on the pin, 100 Ohm
and 100 fF on each electrode, and VCM and VFB through 1 kOhm onto their on-chip decoupling. Its DC point is the
running channel's. The bench first runs the channel on transistors at 0 g for 22 us at the same corner and
reads the output common mode, averaged from each S1 opening to the next S2 opening over 17 to 22 us, and the
S1-to-S2 interval, which sets the CDS folding. A DC sweep of the held CMC level then puts the .noise deck at
that common mode, and the bench stops if the deck sits more than 0.5 mV away from it. The charge amplifier's
gain at 1.08 V and 85 C falls steeply as its output common mode rises, so a deck held at VCM read too little
noise there.

`signoff sim signoff/omegaxl.toml noise` on the netlists of the commit that added row noise_low_hot gave,
in aF/rtHz from 10 Hz to 1 kHz (the last three columns at 1.08 V, VDDH 3.0 V and 85 C):

| Source | tt | ss_cold | ff_hot | tt | ss, wcs | ff, bcs |
|---|---|---|---|---|---|---|
| Charge amplifier | 0.0419 | 0.0331 | 0.0472 | 0.0471 | 0.0458 | 0.0482 |
| Lead, own noise | 0.0066 | 0.0068 | 0.0067 | 0.0083 | 0.0089 | 0.0077 |
| Clamp kT/C | 0.0017 | 0.0016 | 0.0017 | 0.0021 | 0.0022 | 0.0020 |
| Reset residue | 0.0007 | 0.0008 | 0.0010 | 0.0008 | 0.0007 | 0.0010 |
| Quantizer preamplifier | 0.0003 | 0.0003 | 0.0003 | 0.0004 | 0.0005 | 0.0004 |
| Total | 0.0424 | 0.0339 | 0.0477 | 0.0479 | 0.0468 | 0.0489 |
| Running output common mode | 0.629 V | 0.647 V | 0.611 V | 0.608 V | 0.620 V | 0.598 V |
| S1-to-S2 interval | 215 ns | 165 ns | 263 ns | 206 ns | 151 ns | 257 ns |
| Charge gain | 305 mV/fC | 287 mV/fC | 323 mV/fC | 272 mV/fC | 260 mV/fC | 283 mV/fC |

The charge amplifier carries 96 to 98 % of the noise power, against its budget line of 0.025, so the rows hold
by only 2.3 % at ff, 1.08 V and 85 C and by 4.5 % at ff_hot. The lead's 0.007 to 0.009 is above its budget
line of 0.005.

## Channel simulation

The channel deck runs the sequencer as its RTL through d_cosim (Icarus), each output through a dac_bridge with
5 ns edges, 1 kOhm and 2 fF into a kit sg13g2_buf_1 on transistors, so that no bridge drives a block. ngspice
runs one Icarus simulation a process, so the bench's progress count (a line every 20 clock periods) lives in
the same compiled model as the sequencer (`benches/channel_logic.sv`). The wake benches run the sequencer's
gates. Every top-level bench starts its supplies and references from zero, so its operating point is the
unpowered one: with the auto-zeroing lead's floating plates the powered operating point of the whole channel
did not converge (gmin and source stepping both failed).

Without the 250 transistors of the gate-level sequencer, the channel has 350 transistors (bias 23, phases 94,
charge amplifier 63, lead 66, quantizer 30, drivers 54, output and sequencer buffers 20), counted with the
channel bench's device count over this commit's netlists.

The whole channel still stops with 'Timestep too small' at the plan's 2 ns largest step, always at an edge
that the circuit makes. Saving every node over the last 150 ns before a stop showed the same picture each
time: the step sat at or near its 2 ns limit while a comparator output in the phase generator crept through
the input range of the gate after it, at 5 to 100 mV/ns. It was the D_S comparator feeding the foot of the
ratioed sense-phase latch, or the first-sample comparator feeding the S1 gate. The step that spanned the
switching did not converge, and no shorter step converged after it. ngspice judges the truncation error of a
charge against max(|q|, chgtol), and with the default chgtol of 1e-14 C the control never acts on a node of a
few femtofarads, so nothing shortens the step ahead of these edges. A likely reason why no shorter step
recovers is that ngspice's interface to compiled Verilog-A models (all the kit's transistors and resistors)
starts each retry from the last Newton iterate (read in its source, not tested here).

Scratch runs of the tt channel (60 us at +1 g unless named, 2 ns largest step, KLU) and of the wake deck gave:

| Deck | Change | Result |
|---|---|---|
| channel | none (trtol 7, chgtol 1e-14) | stopped at 16.03 us, D_S edge, every time |
| channel | sequencer outputs from sources, no XSPICE | stopped at 29.5 us |
| channel | clock bridge with a third of VDD of hysteresis | stopped at 43.5 us |
| channel | itl4 100 | stopped at 16.03 us, and at 4.53 us at a 1 ns step |
| channel | trtol 2 | reached 60.5 us, 1373 accepted timepoints and 3.4 Newton iterations a period |
| channel, -1 g | trtol 2 | stopped at 2.525 us, at 2 ns and at 1 ns alike |
| channel | trtol 3 | stopped at 43.5 us |
| channel | trtol 3, 10 ns largest step | stopped at 18.5 us |
| channel | trtol 2, 5 ns and 10 ns largest step | passed 40 and 60 us (ended there) |
| channel | chgtol 1e-15 | passed 40 us (ended there) |
| channel | D_S comparator squared up by two inverters | stopped at 29.0 us; at -1 g at 40.0 us |
| channel, three cases | D_S comparator squared up, chgtol 1e-15 | +1 g and -1 g passed 40 periods; the ripple case stopped after 20 |
| wake, tt | none | stopped at 3.763 us, at the strobe with YP = YN |
| wake, tt | trtol 1, or chgtol 1e-16, or KLU | passed 4.5 us, at 1.5 to 2 times the timepoints |
| wake, tt | D_S comparator squared up, chgtol 1e-15 | stopped at 7.017 us, first-sample edge |
| wake, ff_hot | none | stopped at 6.977 us, D_S edge |
| wake, ff_hot | trtol 1, or the D_S comparator squared up | passed 8 us |
| wake, ff_hot | D_S comparator squared up, chgtol 1e-15 | reached its end, ready at 6.25 us |
| wake, tt and ff_hot | KLU, chgtol 1e-15 | reached its end, ready at 6.25 us |
| wake_states and wake_glitch, tt | KLU, chgtol 1e-15 | reached their ends |

Earlier runs changed rshunt, the solver (Sparse against KLU), reltol, the sensor's scaling, its charge form
and a 5 ns lag on its force, and each only moved the stops; a sensor of fixed capacitors ran 26.7 us once.
Each change moves the stops, and none removes them from every case. Squaring up the D_S comparator also cut
the phases bench's smallest ordering margin from 3.4 ns to 0.8 ns, so the phase generator keeps its first
form. The channel bench runs each case at a 2 ns largest step with KLU and chgtol 1e-15 C, reruns a stopped case
once at 1 ns with chgtol 1e-16 C and trtol 2, and prints how many cases needed the rerun. The wake decks run
with KLU and chgtol 1e-15 C as well, and with that their tt and ff_hot runs reach READY (they stopped at
3.763 us and 6.977 us with ngspice's defaults). The `wake` deck also holds its largest step to 1 ns, because
it runs at -40 C and 1.32 V too, where at 2 ns it stopped at the D_S edge at tt and ss.

### Where the time goes

A 180-period run of the three tt cases with the bench's settings, outside sign-off and with no time bound, on
the netlists of commit c8838a5, gave a density of 0.7339 at +1 g and 0.2502 at -1 g, so a
density difference of 0.4837, with READY at 7.25 us, 183.9 uW from the three supplies, 0.029 pA through the
mass tie and a limit cycle of 11.1 mV rms at the quantizer (+1 g). The +1 g and -1 g cases ran clean; the
ripple case stopped after 100 periods and its rerun was not finished. It took 1502 accepted timepoints a period.
This is the first density figure of the whole channel, and it is short of a sign-off only because the run
outlasts the bench's bound.

A 10 us run with ngspice's `rusage all` put 89 % of the CPU into device evaluation (the matrix load), 5 % into
factoring and 2 % each into solving and the truncation-error test. It tried 3.6 Newton iterations a timepoint,
and the truncation-error test rejected 28 % of the timepoints it tried. Every kit transistor and resistor is
a compiled Verilog-A model, so the cost is about 3 ms per Newton iteration for the whole netlist.

The accepted timepoints of one period (all nodes saved, tt, +1 g, from 9.25 us) fall in bursts at every edge
the circuit makes, with steps down to 4 ps wherever a minimum-size gate or a latch flips:

| Time in the period | Event | Timepoints |
|---|---|---|
| CLK rising + 0 to 3 ns | clock gating and mux of the phase generator | 56 |
| CLK rising + 31 to 39 ns | D_F: the lead's own phase logic, the force level shifter, LD | 169 |
| CLK rising + 53 to 60 ns | reset opens, S1 and S2 | 57 |
| CLK rising + 267 to 281 ns | first sample, D_S: the sense-phase latch and sense level shifter | 122 |
| CLK falling + 0 to 2 ns | clock gating, S2 | 66 |
| CLK falling + 4 to 13 ns | LD, reset, strobe and the latch's regeneration | 127 |
| CLK falling + 28 to 34 ns | D_F: the lead's phase logic, the force level shifter | 154 |
| CLK falling + 276 to 281 ns | D_S | 89 |
| elsewhere | the 2 ns largest step | about 450 |

Scratch runs of the tt +1 g case over 30 us (CPU from the process, on the loaded machine) tried the step,
the truncation-error settings and the integration method:

| Largest step | chgtol | trtol | Method | Result | Accepted a period | CPU a period |
|---|---|---|---|---|---|---|
| 2 ns | 1e-15 | 7 | gear | clean (the bench's setting) | 1503 | 22 s |
| 5 ns | 1e-15 | 7 | gear | clean | 1296 | 21 s |
| 10 ns | 1e-15 | 7 | gear | clean | 1250 | 21 s |
| 5 ns | 1e-14 | 2 | gear | clean | 1154 | 19 s |
| 5 ns | 1e-15 | 15 | gear | stopped at 21.5 us | | |
| 5 ns | 3e-15 | 7 | gear | clean, but the 180-period run stopped at 52.5 us, at D_S | 1022 | 15 s |
| 5 ns | 1e-15 | 7 | trap | clean | 964 | 14 s |
| 5 ns | 3e-15 | 7 | trap | stopped at 3.5 us | | |
| 10 ns | 1e-15 | 7 | trap | stopped at 2.0 us | | |
| 10 ns | 3e-15 | 7 | trap | stopped at 5.0 us | | |

A longer step or a looser tolerance saved at most a third of the timepoints over 30 us, and the one such
setting that was run over 180 periods stopped after 52. The 2 ns step itself costs about 450 timepoints, and the bursts about 1050, so the plan's
budget of 750 needs fewer edges and fewer fast internal nodes (the lead's phase logic fires together with
the force level shifter, and each minimum-size gate adds its own burst), as well as fewer transistors for the
cost of each timepoint. The bench now counts accepted timepoints (the rows of its record), where it had counted
every timepoint tried, rejected ones included.

## Crossed corners

The three locked corners pair slow transistors with cold, low supplies and slow passives, and fast transistors
with hot, high supplies and fast passives. Each block's shortest bench was run once outside CI, on the netlists
of commit 2d411a3, at eight crossings that the specification's ranges allow:

| Crossing | Process | VDD | Temperature | VDDH | Passives |
|---|---|---|---|---|---|
| slow, cold, high supply | ss | 1.32 V | -40 C | 3.6 V | wcs |
| slow, hot | ss | 1.08 V | 85 C | 3.0 V | wcs |
| fast, hot, low supply | ff | 1.08 V | 85 C | 3.0 V | bcs |
| fast, cold | ff | 1.32 V | -40 C | 3.6 V | bcs |
| slow transistors, fast passives | ss | 1.08 V | -40 C | 3.0 V | bcs |
| fast transistors, slow passives | ff | 1.32 V | 85 C | 3.6 V | wcs |
| slow NMOS, fast PMOS | sf | 1.08 V | -40 C | 3.0 V | typical |
| fast NMOS, slow PMOS | fs | 1.08 V | -40 C | 3.0 V | typical |

The benches were startup, powerdown, phases, residue, loopgain, drivers, powerup, noise, quantizer, chain and
wake, through `signoff sim` with these corners added to a scratch copy of the configuration. The quantizer
(overdrive at most 0.049 mV), the bias start-up and OK rows, power-down (at most 1.14 uA), the electrodes with
VDD missing and the HV stress (at most 3.15 V) held at every crossing. These did not:

| Bench | Crossing | Figure | Now |
|---|---|---|---|
| loopgain | slow, cold, high supply | auto-zero loop 49.4 deg | switch well on VCM, 81.8 deg, row amp_phase_margin_slow_high |
| loopgain | slow transistors, fast passives | auto-zero loop 57.0 deg | switch well on VCM, 75.5 deg |
| loopgain | slow, hot, high supply (ss, 1.32 V, 85 C, wcs) | reset copy at a false operating point, no crossover | deck floors its held CMC level at 0.2 V, 69.8 deg |
| chain | slow, cold, high supply | b = 0.571 | 0.576 after the well change, open, row lead_zero_slow_high |
| chain | slow, hot / fast, hot, low supply | CDS gain 0.437 / 0.408 | fold nodes raised and CMFB sinks shrunk, 0.569 / 0.683, slow and hot open as row cds_gain_slow_hot |
| chain | slow transistors, fast passives | reset to first sample 4.38 tau | 4.27 tau, open, listed; 4.60 tau at 85 C |
| chain | slow NMOS, fast PMOS | no operating point | deck starts from unpowered supplies |
| residue | slow, hot / fast, cold | no operating point | deck starts from unpowered supplies |
| residue | slow, hot / fast, hot, low supply | 1.08 / 2.17 % after the deck fix | 0.59 / 0.91 % with the same change, rows reset_residue_slow_hot and reset_residue_fast_low |
| residue | slow transistors, fast passives | 1.44 % after the deck fix | deck stops with 'Timestep too small' at 0.2 us; 0.97 % at 85 C |
| residue | typical, 1.08 V, 27 C | 1.04 % | 0.78 % with the same change |
| noise | slow, hot / fast, cold | stopped in the residue deck | runs, 0.0468 / 0.0392 aF/rtHz |
| noise | typical, slow and fast at 1.08 V and 85 C | 0.0491 / 0.0478 / 0.0501 at the running common mode | fold nodes raised, 0.0479 / 0.0468 / 0.0489, row noise_low_hot; 0.0491 with slow transistors and fast passives |
| phases | slow, hot | stopped at 8.86 us | deck sets chgtol 1e-15 C |
| wake | slow, hot | stopped at 2.25 us | 6.25 us on the present netlists, row wake_time_slow_hot |
| drivers | slow, hot | electrode settling 11.8 ns | mended, 9.51 ns, rows electrode_settle_*_hot |

The drivers bench was run again at all eight crossings on this commit's netlists, and every drivers row
held. Its worst figures there were settling in 9.51 ns (slow, hot), a break-before-make gap of 0.71 ns (fast,
cold), an FW delay mismatch of 1.31 ns (slow NMOS, fast PMOS), 3.20 V on an HV device (fast transistors, slow
passives) and 3.63 uW from VDDH (fast transistors, slow passives).

Design failures (Charge amplifier, Lead and quantizer, Phase generator, Whole-channel simulation, Bias and
drivers) give the causes. A row can set the supplies and the temperature at a locked corner but not the passives, so the cases
with bcs passives at slow process stand in `signoff/pending` as listed items.

## Continuous integration

The CI of commit d7bd049 (`.ci/run` on a clean clone with an empty HOME) took 5140 s of wall time on 8 cores,
which it shared with other simulations, and ended SIGNOFF OPEN with every open row in `signoff/pending`. The
channel and mismatch benches end at their time-out while their runs are still in the first 40 periods, the
wake benches take up to about 25 minutes at ss_cold, and the chain bench's eleven runs come last.
The CI of commit 797d927, run the same way with the machine otherwise idle, took 3591 s and ended SIGNOFF
OPEN in the same way. Its long benches took these run-minutes of wall time, read from the file times of
each run folder:

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| channel | 3 | 78 | 26, cut at its bound after period 40 of 172 |
| mismatch | 3 | 75 | 26, cut at its bound after period 20 or 40 |
| quantizer | 11 | 71 | 8 |
| wake | 6 | 63 | 11 |
| chain | 11 | 57 | 5 |
| wake_states | 3 | 43 | 14 |
| wake_glitch | 3 | 35 | 12 |
| the other eight benches | 34 | 14 | 1 |

Mismatch sample 3 met the only simulator stops. Its -1 g case stopped with 'Timestep too small' at
1.54 us and its +1 g case at 38.55 us (at VCM), and both were rerun at 1 ns with chgtol 1e-16 C and trtol 2,
still in progress at the bound. No deck of the block benches stopped.

The CI of commit 914ffa7 took 4926 s and passed. Other simulations shared the machine for most of
that run, and its run folders were not kept, so its run-minutes a bench were not read.

The CI of commit be54eb5, run the same way with the machine otherwise idle, took 3689 s and ended SIGNOFF OPEN.
Its long benches took these run-minutes, read from the file times of each run folder:

| Bench | Runs | Run-minutes | Longest run |
|---|---|---|---|
| wake | 7 | 98 | 14 |
| channel | 3 | 81 | 28, cut at its bound |
| mismatch | 3 | 80 | 27, cut at its bound |
| quantizer | 11 | 61 | 6 |
| chain | 14 | 54 | 4 |
| wake_states | 3 | 33 | 11 |
| wake_glitch | 3 | 27 | 9 |
| the other nine benches | 38 | 18 | 2 |

The wake bench's seven runs now take chgtol 1e-16 C and trtol 2, and none of them stopped. Two runs met
simulator stops. The quantizer bench's mismatch sample 6, one of the samples whose search does not start,
stopped with 'Timestep too small' at EN at 2.53 us. The channel bench's ripple case at ss_cold stopped at VCM at
37.1 us, after period 20, and the bench reran it at a 1 ns largest step with chgtol 1e-16 C and trtol 2. The
rerun reported no period before the bench's 30-minute bound cut it.

The CI of commit c8b8370, run the same way with the machine otherwise idle, took 3893 s and ended SIGNOFF OPEN
with every open row in `signoff/pending`. The noise bench's six runs, each with its 22 us channel run, took 43
run-minutes (the longest 12); the other long benches took about what they took in the CI of commit be54eb5
(wake 97, channel 87, mismatch 85, quantizer 63, chain 54 run-minutes). The noise bench's channel run at
ss_cold stopped with 'Timestep too small' at 8.1 us, and its rerun finished. The channel bench's plus and
ripple cases at ss_cold stopped at 5.1 us, mismatch sample 2's -1 g case at 6.6 us and sample 3's +1 g case at
3.6 us; each was rerun at a 1 ns largest step and was still running at the bound. In the quantizer bench,
samples 2, 4, 5 and 7 did not start their search, and sample 6 stopped at EN at 2.53 us.
