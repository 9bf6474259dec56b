# Design failures

Each entry gives what failed, its cause and the fix that the design now carries. The figures before a fix come
from scratch runs of the block alone at tt, or at the corner named, and no committed bench repeats them. The
whole-channel entries come from short runs of the top level at tt.

## Loop

**A lead pole near DC made the loop unstable.** With c = 0.9 the loop study showed a limit cycle of several
volts at the quantizer. The pole adds a third integrator to the two of the mass, which a first-order lead can't
compensate. The lead now has c = 0 and its zero at b = 0.6.

## Charge amplifier

**The output sign was inverted.** The mass-side output fed XP, so XP - XN fell when charge left the mass. It now
feeds XN.

**The sense-phase gain was 30 % low.** The loop gain in the sense configuration is only about 1/220 of the
amplifier's gain, and the fold node was loaded by the input pair and nearly saturated sources. An input cascode,
longer fold sources and shorter cascodes raised the sense loop gain from 8 dB to 20 dB.

**The reset loop had 45 to 58 degrees of margin.** The unity-feedback loop crossed near 170 MHz, close to the
fold pole. The CMFB capacitors now load the outputs during reset through wide switches, and the crossover is near
70 MHz with at least 67 degrees.

**The common mode jumped 86 mV when the reset opened.** Switch charge landed on the CMFB node. The CMFB switches
are now small transmission gates, and the bottom plates share one switch pair.

**The bias stayed off at ss_cold.** A cascoded diode reference had a zero-current state. It is a plain diode
reference again.

**The first CDS window was too short, and the CDS gain was low at ss_cold.** With the CDS capacitor clamped the
amplifier settled in 42 to 67 ns, so the first sample came 3.7 to 4.4 time constants after the reset opened
(4.6 needed), and at ss_cold its own gain was 0.81 of ideal, which left a CDS gain of 0.54. A wider, shorter
input pair, a booster on each output cascode, resistor-degenerated cascode bias references and a D_S of 217 ns
give at least 4.77 time constants and a CDS gain of 0.604. A bias replica with a cascode on the booster's node
let the operating point latch, so the replica has no cascode, and the bare booster node stalled the solver at a
sense edge until it got 5 fF of wiring.

**The chain run stopped at the sense-phase latch.** With ngspice's default chgtol the chain deck stopped at
1.3 us at tt, where the sense-phase latch flipped while the step stayed at its limit, as in the channel runs.
The deck now sets chgtol 1e-15 C. KLU in that deck left 0.1 mV steps on the held lead inputs at ff_hot and
moved b, so the chain deck keeps ngspice's Sparse solver.

**The CDS gain and the reset residue failed at 85 C with the lowest supply.** The residue and the CDS gain at
ff are mended, and the CDS gain at ss, 1.08 V and 85 C is still open. Crossed-corner runs read a CDS gain of 0.437 at ss, 1.08 V and 85 C and 0.408 at ff, 1.08 V
and 85 C (chain bench, bound 0.6), and a residue of 1.08 % and 2.17 % there (residue bench, bound 1 %). The
upper half of the output stack does not fit into 1.08 V. The fold nodes sit 0.34 to 0.36 V below VDD, which is
the drop of XRPC and XRPH times a reference current that grows at 85 C, and the output cascodes XMCA and XMCB
need 0.17 to 0.18 V there. The top of the output range is therefore 0.55 to 0.57 V, while the outputs rest
at 0.57 to 0.59 V in reset. When the reset opens, the output common mode rises by another 38 mV at ss and
62 mV at ff. In the sense phase CMC floats, held only by XCCP and XCCN (5 fF each) against about 40 fF of
sink gates, so the few millivolts by which the reset edge moves CMC come back as about five times that on the
outputs.
The residue deck's transient at both crossings, with the operating point of every OTA device saved, shows
this:

| Device (margin vds - vdsat) | ss, 1.08 V, 85 C | ff, 1.08 V, 85 C | tt | ss_cold |
|---|---|---|---|---|
| XMCA, XMCB in reset | -22, -11 mV | -15, -15 mV | +124, +125 mV | +96, +97 mV |
| XMCB in the sense phase, with the test charge | -93 mV | -100 mV | +2 mV | -21 mV |
| XMFA in the sense phase | +107 mV | +105 mV | +139 mV | +111 mV |
| XMSA in the sense phase | +57 mV | +7 mV | +90 mV | +180 mV |
| XMIA in the sense phase | +58 mV | +19 mV | +159 mV | +219 mV |
| Tail current from the bias block | 72 uA | 99 uA | 73 uA | 48 uA |

Nothing leaks at 85 C. MASS and DUMMY hold within 0.1 mV over the sense phase at both crossings. The
`loopgain` bench does not show the fault, because it biases the amplifier from an ideal 4 uA source and holds
CMC at its reset value, and its sense-phase figure (11.3 dB at ss and 85 C) is read at 100 kHz. In its
operating point XMPI, the current source of the VBIC reference, sits about 90 mV inside triode at ss, and
XMPBC in the VBN replica 42 mV at ss and 85 C.

The mends below were tried on scratch copies of the chain and residue decks (netlists of commit 914ffa7,
except where a `signoff sim` run is named). XRPC and XRPH at 0.8 of their length put the fold nodes about
0.27 V below VDD and leave XMFA 50 to 55 mV of margin at 85 C. The last change in the table is kept.

| Change | CDS gain, ss 85 C / ff 1.08 V | Residue, ss 85 C / ff 1.08 V | Reset opening to first sample, ss_cold / ff_hot |
|---|---|---|---|
| none | 0.437 / 0.408 | 1.08 / 2.17 % | 4.77 / 4.91 tau |
| XCCP and XCCN at 20 fF | not run | not run / 0.88 % | not run |
| XRPC and XRPH at 0.8 | not run | not run / 1.41 % | not run |
| Top-plate switches of the CMFB at 1 um | not run | not run / 1.49 % | not run |
| XRPC and XRPH at 0.8, XCCP and XCCN at 10 fF | 0.576 / 0.659 | 0.60 / 0.92 % | 4.56 / 4.65 tau |
| The same with XCCP and XCCN at 20 fF | not run | 0.68 / 0.95 % | not run |
| The same with XMCA and XMCB at 16 um | 0.580 / not run | not run | not run |
| XRPC and XRPH at 0.8, XMSA and XMSB at 0.5/1 um | 0.548 / 0.657 | 0.63 / 0.87 % | 4.74 / 4.76 tau |

The chain figures of the row with 10 fF sense capacitors come from `signoff sim signoff/omegaxl.toml chain
--corner ss_cold --samples 0` and `--corner ff_hot --samples 0` with the change applied, so each of those runs
also ran the row's 85 C or 1.08 V case. It mends both residues and the CDS gain at ff, 1.08 V and 85 C, but
the larger sense capacitors load the clamped settling, and the reset margin at ss_cold falls below its 4.6 tau. Smaller
sink gates cut the common-mode rise without that load, keep the reset margin and mend both residues, but they
upset the operating point of the `loopgain` bench (below). Neither change lifts the CDS gain at ss and
85 C to 0.6. With wcs capacitors the ideal CDS gain there is about 0.63, so the sense loop needs a gain of
about 16, while the amplifier's gain in the transient is about 1300, a loop gain near 7. The fold node's
conductance (XMFA at 54 mV of margin, and the input cascode) and XMCA's intrinsic gain of 28 set it. A fold
source with less vdsat at the same current needs its PREF mirror resized with it, since a larger multiplier
on XMFA alone doubles the fold current (a chain run with m=22 read a CDS gain of 0.004).

The smaller sinks were then run through every bench whose rows the change touches, with `signoff sim` on the
netlists of commit 4f9bbde with the change applied. The chain bench ran at every corner with its eight mismatch
samples, the residue, loopgain and noise benches at their rows' corners, and the residue, chain and loopgain
benches at three crossings through the scratch copy of the configuration. The channel, mismatch and wake
benches were not run. Every row held except amp_phase_margin_slow_high and the two rows that were already
open, cds_gain_slow_hot and lead_zero_slow_high:

| Row (bound) | tt | ss_cold | ff_hot | ss_cold, 85 C | ff_hot, 1.08 V | ss_cold, 1.32 V | ss, 1.08 V, -40 C, bcs | tt, 8 mismatch samples |
|---|---|---|---|---|---|---|---|---|
| Residue (1 %) | 0.69 % | 0.83 % | 0.84 % | 0.63 % | 0.87 % | not run | 0.89 % | not run |
| CDS gain (0.6) | 0.710 | 0.606 | 0.772 | 0.548 | 0.657 | 0.648 | 0.671 | 0.700 to 0.721 |
| Reset opening to first sample (4.6 tau) | 4.94 | 4.74 | 4.76 | 5.46 | 5.11 | 5.28 | 4.35 | 4.69 to 5.15 |
| Sense step to second sample (4 tau) | 5.00 | 5.45 | 6.78 | 5.46 | 7.68 | 7.16 | 6.72 | 4.84 to 5.44 |
| A (18 to 22) | 20.37 | 19.80 | 20.47 | 18.29 | 19.91 | 21.07 | 20.58 | 20.08 to 20.56 |
| b (0.58 to 0.62) | 0.596 | 0.593 | 0.596 | 0.615 | 0.597 | 0.576 | 0.593 | 0.592 to 0.600 |
| c (-0.05 to 0.05) | 0.012 | 0.000 | 0.017 | 0.021 | 0.025 | -0.015 | 0.016 | 0.011 to 0.013 |
| Offset at YP - YN (10 mV) | 1.55 mV | 0.80 mV | 5.56 mV | 0.64 mV | 2.69 mV | 0.28 mV | 3.36 mV | -2.52 to 5.57 mV |
| Worst loop phase margin (60 deg) | 66.4 deg | 66.4 deg | 65.3 deg | no figure | 64.2 deg | no figure | 63.4 deg | not run |
| Noise (0.05 aF/rtHz) | 0.0418 | 0.0329 | 0.0464 | not run | not run | not run | not run | not run |

On this commit's netlists without the change, the noise bench reads 0.0420 at tt and 0.0470 at ff_hot, and
the worst loop at ss_cold (the charge amplifier's reset loop) 62.2 degrees. The smaller sinks add no noise
that the bench shows, and they lift that reset loop to 66.4 degrees.

In the `loopgain` bench at ss_cold with VDD at 1.32 V, and at ss, 1.08 V and 85 C, the operating point of the
sense-phase copy then landed on a false state with the outputs near -0.88 V, CMC at -1.6 V and the tail at
0 V, so the row read as not measured. The transient benches start from unpowered supplies and never met it.
The deck holds CMC through a controlled source set to the output common mode less VCM plus VBN, and that
source now stays above 0.2 V, which leaves no false state. With the smaller sinks and the fixed deck the worst loop reads 66.4 degrees at tt and ss_cold, 65.3 at
ff_hot and 63.3 at ff, 1.32 V and -40 C (loopgain, on this commit's netlists and crossings through a scratch
copy of the configuration).

The case with bcs passives still misses its reset margin (4.35 tau against 4.38 before) and stays listed in
`signoff/pending`, and the CDS gain at ss, 1.08 V and 85 C stays as the row cds_gain_slow_hot.

**The loop-gain deck found a false operating point at ss, 1.32 V and 85 C.** The reset copy of the charge
amplifier settled with its outputs at -0.77 V and CMC at -1.9 V, so its reset loops read -126 dB and had no
crossover. The floor on the held CMC level above brings the operating point to the working levels there as
well, with the figures at tt, ss_cold and ff_hot unchanged. Nodesets on the sinks and the tail had done the
same for the reset copy, and were taken out once the floor covered both copies.

**The lead's loop-gain deck found no auto-zero operating point at ff, 1.32 V and -40 C.** Once the auto-zero
switch sat on a VCM well, gmin and source stepping failed there and the AC operating point came out as NaN.
A 1 TOhm shunt on every node, as the other block benches have, lets it converge, and the auto-zero loop reads
84.9 degrees there.

**The noise missed its row at 1.08 V and 85 C.** The noise bench biased the charge amplifier from an ideal
4 uA source, held its output common mode where the CMFB's held state put it, lumped the mass network into a
few capacitors, and CI ran it at tt, ss_cold and ff_hot, none of which joins 1.08 V with 85 C. There the
output stack has only about 60 mV to spare over the two vdsat of XMFA and XMCA, and the charge gain falls steeply as
the output common mode rises. At ss, 1.08 V and 85 C, at the running output common mode (0.623 V), XMCA sat
1 mV inside triode with an intrinsic gain of about 16, while XMFA had 58 mV to spare. The bench now takes its
bias from the bias block, loads the mass as the channel does (drivers, sensor at rest, pins, VCM and VFB
through 1 kOhm), and sets the deck's output common mode and CDS interval from a 22 us run of the channel at
0 g at the same corner (design notes, Noise). Row noise_low_hot judges it at 1.08 V and 85 C with typical, slow
and fast transistors. On the netlists of commit 2a090ae it read 0.0491, 0.0478 and 0.0501, a miss at ff.

The attempts shorten XRPC and XRPH, which raises the fold nodes toward VDD and moves headroom from XMFA to
XMCA, or widen the output cascodes. They were screened with the noise deck alone at the output common mode
that the running channel had on the earlier netlists, at 1.08 V and 85 C:

| Change | Noise, tt / ss / ff | Margin over vdsat |
|---|---|---|
| none | 0.0491 / 0.0478 / 0.0501 | at ss / ff: XMFA 58 / 59 mV, XMCA -1 / +4 mV |
| XRPC and XRPH at 0.9 of their length | 0.0480 / 0.0468 / 0.0490 | not read |
| XRPC and XRPH at 0.85 | 0.0476 / 0.0465 / 0.0485 | XMFA 25 to 29 mV, XMCA 34 to 39 mV |
| XRPC and XRPH at 0.8 | not run / 0.0461 / 0.0480 | XMFA 14 to 18 mV |
| XMCA and XMCB at 16/1 um | not run / 0.0449 / 0.0469 | not read |

The wider cascodes put four times the gate area on the fold nodes, next to the reset loop's crossover, and
were not carried further. The 0.85 step went through the full benches first: the noise rows held (0.0475,
0.0464 and 0.0484 at 1.08 V and 85 C), but at ss, 1.08 V and 85 C with bcs passives, a crossing that no row
can set, XMFA sat 15 mV inside triode, the residue rose from 0.90 to 1.07 % and the reset opening fell from
4.94 to 4.46 tau. The drop across XRPC and XRPH follows the passives while vdsat follows the transistors, so
fast passives with slow transistors take the most from XMFA. The 0.9 step is kept: XRPC at 113.4 um (58
kOhm) and XRPH at 18.9 um (60 kOhm). The bench at 0.9 on the running common mode read 0.0479, 0.0468 and
0.0489 at 1.08 V and 85 C. The runs below used `signoff sim` on the netlists of the commit that added row
noise_low_hot, at the rows' corners and through the scratch copy of the configuration at the crossings; the
channel, mismatch and wake benches were not run.

| Figure (bound) | Before | Now |
|---|---|---|
| Noise, tt / ss_cold / ff_hot (0.05 aF/rtHz) | 0.0427 / 0.0340 / 0.0480 | 0.0424 / 0.0339 / 0.0477 |
| Noise at 1.08 V and 85 C, tt / ss / ff | 0.0491 / 0.0478 / 0.0501 | 0.0479 / 0.0468 / 0.0489 |
| Noise at ss, 1.08 V, 85 C, bcs passives | not run | 0.0491 |
| Residue, tt / ss_cold / ff_hot (1 %) | 0.69 / 0.83 / 0.84 % | 0.73 / 0.86 / 0.91 % |
| Residue, ss_cold at 85 C / ff_hot at 1.08 V | 0.63 / 0.87 % | 0.59 / 0.91 % |
| Residue, ss, 1.08 V, bcs passives, -40 C / 85 C | 0.89 / 0.90 % | deck stopped / 0.97 % |
| CDS gain, ss_cold at 85 C / ff_hot at 1.08 V (0.6) | 0.548 / 0.657 | 0.569 / 0.683 |
| Reset opening to first sample, tt / ss_cold / ff_hot (4.6 tau) | 4.94 / 4.74 / 4.76 | 4.87 / 4.70 / 4.69 |
| Reset opening, ss, 1.08 V, bcs passives, -40 C / 85 C | 4.35 / 4.94 | 4.27 / 4.60 |
| Charge amplifier's reset loop, ss_cold (60 deg) | 66.4 deg | 66.4 deg |
| Worst loop, ff_hot / ff at 1.08 V / ss, 1.08 V, -40 C, bcs | 65.3 / 64.2 / 63.4 deg | 64.9 / 63.9 / 62.8 deg |
| b at ss_cold with VDD at 1.32 V (0.58 to 0.62) | 0.576 | 0.576 |

Of the listed misses, cds_gain_slow_hot rose from 0.548 to 0.569, lead_zero_slow_high stayed at 0.576, and the
reset opening with fast passives fell from 4.35 to 4.27 tau, 1.8 % of the figure. The ripple shift has no
figure, and the channel bench that would show it was not run. At ss, 1.08 V and -40 C with bcs passives the
residue deck, which ran there before, stopped with 'Timestep too small' at 0.2 us at CLK; the same deck with a
0.4 ns print step, run outside the bench, read 0.93 %. The noise bench stops there too, since it takes the
reset residue from that deck. The figures before the change come from the first run of the new noise bench and
from chain and residue runs at ss with bcs passives, on the netlists of commit 2a090ae, and otherwise from the
table of the smaller sinks above.

## Lead and quantizer

**The lead's common mode oscillated near 31 MHz while holding.** The CMFB drove large PMOS sources whose gates
made a pole near 8 MHz. The sources are split into a fixed part and a small controlled device.

**c came out as 0.43 instead of 0.5.** About 1 fF of switch parasitic on the damping capacitor's node carried y
into the virtual ground. The damping capacitor now shares the switched plate of the input capacitor.

**The lead gain fell to 4.2 at ss_cold.** NMOS switches passing 0.6 V with 1.08 V on the gate have about 2 MOhm.
Every lead switch is a PMOS with its bulk at VDD.

**b collapsed in place to 0.71 of its capacitor ratio.** Cb joined the floating held input when LD fell and
shared its charge with Cin and Cs. Cin now stays on XP, Cb has its own plate, and the auto-zero clears XP, so
b = Cb/(Cin + Cb) whatever the parasitics at XP (0.595 to 0.596 in the chain bench at every corner).

**The auto-zeroing lead read A = 18.0 to 18.7 with a capacitor ratio of 20.** Its tracking loop crosses over
near 2.4 MHz, since the feedback factor is about 0.034 and the quantizer's input loads the output with about
200 fF. Doubling the amplifier's current moved the crossover to 3.6 MHz but left the auto-zero loop with 54
degrees. The ratio is now 22 (9 + 13 units over one), which reads 19.7 to 20.5.

**The auto-zero loop had 52 degrees of phase margin.** The resistance of a 0.3 um switch against the virtual
ground added a pole. A 1 um switch gives 74 degrees at tt and 60.5 at ss_cold.

**The auto-zero loop lost its phase margin at slow process and 1.32 V.** A crossed-corner run of the `loopgain`
bench at ss, 1.32 V and -40 C with wcs passives read 49.4 degrees, and 57.0 at ss, 1.08 V and -40 C with bcs
passives. The 1 um PMOS switch that closes the unity feedback passes 0.6 V from a well on VDD, so its threshold
rises with VDD through the body effect and its resistance adds a pole in the loop. A transmission gate (a 2 um
PMOS with a 0.5 um NMOS on ZERO) read 73.5 degrees at ss_cold, 85.9 at ss, 1.32 V and -40 C and 69.9 with bcs
passives, but in the chain bench's eight mismatch samples the lead offset reached 12.1 mV against the 10 mV bound
(sample 5), so it was taken out. The switch now keeps its 1 um PMOS with the well on VCM. The auto-zero loop
then reads 79.1 degrees at ss_cold, 81.8 at ss, 1.32 V and -40 C and 75.5 with bcs passives, and the lead
offset in the eight mismatch samples stays within -1.3 to 5.9 mV (loopgain and chain benches on this commit's
netlists, crossings through a scratch copy of the configuration).

**b falls to 0.576 at slow process and 1.32 V.** This failure is open, and the attempts are recorded here. The
chain bench at ss, 1.32 V and -40 C read b = 0.571 against its 0.58 bound (row lead_zero_slow_high). The
waveforms show why. At ss the CDS output reaches XP only about 100 ns before the strobe (200 ns at tt), and the
tracking loop crosses over near 2.4 MHz, so YP - YN still moves by 2 to 3 mV in the last 20 ns before the strobe
in periods that follow a large y of the same sign. The fit of y[n] = A x[n] - A b x[n-1] + c y[n-1] then leaves
2.8 mV of residual at ss, 1.32 V against 0.15 mV at tt, and part of the lag lands in b and c. These were tried:

| Attempt | b at ss, 1.32 V, -40 C | Cost |
|---|---|---|
| auto-zero switch on a VCM well | 0.571 | none |
| track switches on Cb's plate on a VCM well as well | 0.576 | A at that crossing 21.07 (19.98 before) |
| the clear switches of XP and of CF's plate on a VCM well too | 0.576 | none, and no gain either |
| twice the lead amplifier's current (12 uA tail) | 0.584 | the tracking loop's phase margin fell to 58.9 degrees at ss_cold and 55.6 at ss, 1.32 V |

The second is kept and the third was taken out again. Doubling the current moved the tracking loop's crossover onto its second pole, so it was
taken out. A mend needs a longer tracking window at ss or a lead amplifier with a second pole far above twice
the present crossover.

**The strobe's kickback inflated the measured A by 17 to 20 %.** The chain bench read y at the strobe's
midpoint. It now reads y as the strobe starts to rise.

**The operating point with the lead's floating plates failed.** Bench sources that divided by v(vdd) became
0/0 during source stepping, and the floating plates left nodes with no DC path. The block benches use {vdd}
and a 1 TOhm shunt on every node, and the top-level benches start from unpowered supplies.

**The residue deck found no operating point at ss, 1.08 V and 85 C, nor at ff, 1.32 V and -40 C.** Gmin and
source stepping failed, and then the transient operating point stopped with 'Timestep too small', so the noise
bench failed at both corners as well. With EN low the lead's Cb plates (HOLDP, HOLDN) reach DC only through
the leakage of their open track switch. A 1 TOhm resistor on those two nodes alone let gmin stepping converge
at both corners, while one on XP and XN, the CDS nodes, the virtual grounds, YP and YN or D and D_N did not.
The deck now ramps VDD and VCM up from zero in 100 ns, as the top-level benches do. That moved the run at ff,
1.08 V and 85 C onto a stop at the D_S edge (1.753 us), so the deck also sets chgtol 1e-15 C, as the phases
deck does. The residue bench then runs at all eleven corners and reads 1.08 % at ss, 1.08 V and 85 C and
0.67 % at ff, 1.32 V and -40 C, and the noise bench reads 0.0471 and 0.0384 aF/rtHz there (scratch runs at
crossed corners). At tt, ss_cold and ff_hot the residue row reads 0.68, 0.84 and 0.92 % against 0.68, 0.78
and 0.92 % before. The ss_cold figure moved because in the third period the output common mode and the mass
still sit about 10 mV apart after the two starts.

**The quantizer did not decide at ss_cold with a -50 mV supply step.** The preamplifier output sat below the
latch's input threshold. The preamplifier drop was lowered (8 uA tail, 85 kOhm loads, wider inputs).

## Phase generator

**A comparator output stopped near half the rail.** A five-transistor comparator with NMOS inputs at 0.5 to
0.7 VDD pulled its output down only to its tail node, about 0.5 V, and left the gates it drove half on. D_S then
differed by 10 ns between the clock edges and S1 fell after SNS rose. A sink of half the tail current on the
output now gives a rail-to-rail swing with equal slew both ways.

**D_F differed by 3.7 ns between the clock edges.** A rising comparator output was 3 to 4 ns slower than a
falling one, with about 25 mV of built-in offset from unequal drain voltages, and the two clock edges use
opposite output transitions on the D_F ramp. A copy of the load diode on the comparator's far drain and a 2 uA
tail bring the difference to 1.2 to 1.4 ns.

**The solver stalled at clock edges.** A dummy diode node floated at zero current while the D_F ramp was high,
and the stack nodes of a three-input NOR were pushed about 0.2 V above VDD by a slow comparator edge. A 0.15 uA
bleed holds the diode, and the slow input now sits next to the NOR's output.

**The threshold taps moved 25 mV between half-periods.** The comparators kicked the divider taps. A 490 fF MIM
on each tap holds them.

**The phases bench stopped at ss, 1.08 V and 85 C.** It stopped with 'Timestep too small' at 8.864 us, 364 ns
after CLK fell, at the D_S event. With every node saved over the last 150 ns, the step sat at 2 ns while the
D_S comparator output KS crept from 0.07 to 0.66 V in 60 ns, and the sense-phase latch flipped part-way up that
edge. The step then fell to 1.1, 0.2 and 0.4 ns, and no shorter step converged. The comparator takes 32 to 48
ns from its tap crossing to SNS at all six corners traced, and at this corner the block still holds a 7.1 ns
ordering margin and 0.3 ns of D_S mismatch, so the cause is the deck's default chgtol, under which no
femtofarad node shortens the step. The phases deck now sets chgtol 1e-15 C, as the chain, channel and wake
decks do, and runs at all eleven corners. Its figures move by less than 0.1 ns, and a period takes 1138
accepted timepoints at tt instead of 868. Two inverters between KS and the latch foot, with the sense tap
raised 14 mV so that SNS still followed S1 by 10.8 ns at tt, ran this corner but stopped at sf and -40 C (6.288
us, D_S edge), so the block keeps its form.

## Bias and drivers

**The bias drew 0.93 uA with EN low at ff_hot.** LV NMOS mirrors leak about 8 nA/um at VGS = 0. The core, output
and detector NMOS are sg13_hv devices now, and the off current is 8 nA.

**OK rose 2 ns after EN.** The start-up kick made a PMOS-side copy show full current at once. The detector is an
NMOS copy of the core current.

**OK fell back once the bias settled at 1.32 V and -40 C, so READY never rose.** The detector's pull-up was a
0.15/9 um PMOS with its gate at ENB, whose current rises with VDD and at cold, while the bias current falls at
cold. At 1.32 V and -40 C it outgrew the one-unit NMOS copy at tt, ss and ff (OK at 0.03 to 7.5 % of VDD after
start-up in the `startup` bench), and the sequencer's clear never released. The pull-up is now a half copy of
the core's PMOS current, so the threshold is a fixed share of the bias current. A scratch copy of the `startup`
deck that saved the detector's currents put it at 0.52 to 0.55 of the settled current at every crossing of 1.08
and 1.32 V with -40 and 85 C at tt, ss and ff. While the start-up kick holds PG low the copy keeps OK low.

**A level-shifter node went to -0.59 V, giving 3.16 V across an HV device.** The input NMOS gate-drain
capacitance kicked the latch node below VSS. The first drivers were replaced by a leaner block with three
shifters, whose worst stress is 3.02 V.

**A PMOS switch could not park its electrode.** Parking through a grounded VFB rail left an electrode whose
latch sat in the VFB state floating near 1 V, because the PMOS stops at its threshold. NMOS devices now hold the
force latches idle, and the VCM switch parks the electrode through the grounded VCM node.

**The drivers drew 49 uA from VDDH with VDD missing.** With both latch inputs low, a latch's low node floated
to mid-rail at ff_hot, and the inverter after it pulled the drive rail down to 2.2 V and let VFB through. The
idle-hold NMOS devices fix the latch, and the set stacks are blocked by the enable so that they do not fight
it during wake-up.

**A node floated with VFB at 0 V.** A series VFB cut-off PMOS cannot conduct with its source and gate at 0 V.
Its node was kicked to -0.45 V, 3.55 V from gate to source. The series PMOS is gone, and the switch gate held
at the drive rail is the cut-off.

**Latch undershoot put 3.32 V across a latch PMOS at ff_hot.** The input NMOS gate-drain charge pushed the low
latch node 0.2 to 0.3 V below VSS. A weaker rail diode (rail at most 2.96 V) and 5 fF wire loads on the
switch-gate nets bring the worst stress to 3.17 V.

**The park took about 2 us.** The ratioed park node drove the large gates directly, and VFB stayed connected
while VCM was already parked. Two inverters now follow the ratioed node.

**A fixed 0.4 V threshold said the VFB switch never opens at ss_cold.** The drivers bench now takes the
threshold from replica switches at each corner.

**The electrodes settled in 10.1 to 11.8 ns at ss, 1.08 V and 85 C.** The VCM switches' gates rose through the
latches' weak PMOS (0.6/1 um and 0.4/1 um), which had to lose to the 1.08 V input NMOS, and the charge of each
step then pulled VCM down through its 1 kOhm for most of the remaining time. The drivers bench also powered the
block from 1.2 V at every corner, while its inputs swung to the corner's VDD, so at 1.08 V the slow case was
worse than it read and ss_cold itself settled in 10.3 ns. The bench now takes VDD from the corner. The latch
PMOS are half as long, the sense inputs twice as wide behind LV buffers, and the force latch's idle pull-up
takes its gate from the VFB switch gate through a slow inverter, so the VCM switch closes only after the VFB
switch has opened and the pull-up can be strong without closing the break-before-make gap. The shared VCM
series switch is 32 um and the VCM switches 3 um (sense) and 5 um (force).

## Whole-channel simulation

**ngspice stopped with 'Timestep too small' at the VDD node.** The supply came through 0.5 Ohm with no bench
capacitance. The supplies now come straight from their sources.

**The sequencer through d_cosim stopped the run when EN rose.** XSPICE lowers trtol to 1, and the bridge output
failed to converge. The channel runs the synthesised gate netlist of the sequencer.

**ngspice stopped with 'Timestep too small' at VCM or VFB a few microseconds after enable, at about 10 Newton
iterations per timepoint.** Replacing the drivers by a stub did not help. Replacing the phase generator by ideal
sources with 1 ns edges gave 3.5 iterations per timepoint and no failure over 30 us, while the same sources with
0.1 ns edges failed within 2 us. Two rewrites of the phase generator (a charge-pump delay loop, then matched RC
delays) still failed with a 20 ns largest step. The cause is in the entry on phase-generator edges below. The whole-channel benches run with a
2 ns largest step, which passes, at about 19 s of CPU a period. VCM and VFB also get 10 nF of board decoupling
behind their 1 kOhm in the benches.

**The sequencer's d_cosim model stalled without an error.** Two Icarus co-simulations in one ngspice process
(the sequencer and a progress counter) stop the second with 'This VVP simulation has already run', and a
d_cosim whose compiled model is missing from the run folder sees no ports and leaves every output low. The
progress counter now shares the sequencer's compiled model, and the channel bench copies it into each run
folder.

**The first drivers were too large to simulate.** With 116 transistors in the drivers and 112 in the phase
generator, the whole channel took about 800 timepoints a period and 14 s of CPU a microsecond. The drivers were
rewritten with 41 transistors and one level shifter per force electrode and one for the sense pair. The phase
generator grew to 170 transistors in its RC rewrite, so its size is still open.

**The channel transient stopped at phase-generator edges.** Every stop that was traced with all node voltages
saved had the step at its 2 ns limit, or near it, while a comparator output in the phase generator crept
through the input range of the gate after it, at 5 to 100 mV/ns: the D_S comparator into the foot of the
ratioed sense-phase latch, or the first-sample comparator into the S1 gate. The step that spanned the switching
did not converge, and no shorter step converged after it. With ngspice's default charge tolerance (chgtol
1e-14 C) the truncation-error control does not act on femtofarad nodes, so nothing shortened the step ahead of
these edges. The channel bench now runs with chgtol 1e-15 C and reruns a stopped case with chgtol 1e-16 C and
trtol 2. Two inverters that squared up the D_S comparator's edge moved the stops to the first-sample edge and
cut the phases bench's smallest ordering margin from 3.4 ns to 0.8 ns (and that bench then stopped at
ff_hot), so they were taken out again. The wake decks stopped the same way at tt and ff_hot, and reach READY
with KLU and chgtol 1e-15 C. A 5 ns largest step with chgtol 3e-15 C saved a third of the timepoints over
30 us, but its 180-period run stopped at the D_S edge after 52 periods. This failure is open. The runs are in
the design notes (Channel simulation).

**The wake deck stopped at -40 C and 1.32 V.** Once OK held there, the `wake` runs at tt and ss stopped with
'Timestep too small' at the D_S edge (3.54 us and 13.59 us) with a 2 ns largest step, KLU and chgtol 1e-15 C.
Scratch copies of both runs reached their ends with a 1 ns largest step, with Sparse in place of KLU, and with
chgtol 1e-16 C and trtol 2. The last took about 1.7 times the wall time of the others, so the deck holds its
step to 1 ns.

**The wake deck stopped at slow process and 85 C.** At ss, 1.08 V and 85 C the `wake`
run stops with 'Timestep too small' at a rising clock edge at 2.25 us, with KLU, chgtol 1e-15 C and a 1 ns
largest step. Scratch copies reached READY at 6.25 us with chgtol 1e-16 C, with a 0.5 ns step, and with
ngspice's own sparse solver in place of KLU. With the sparse solver, though, the run at ss, 1.32 V and -40 C
stopped at a clock edge at 5.25 us, so the deck keeps KLU. The other two settings were not run at the other
corners. The case is kept as the row wake_time_slow_hot. Once the lead's switches moved to a VCM well, that run reached READY at 6.25 us with the deck unchanged, and it did again with the reworked drivers.

**The wake deck stopped at ss_cold after the drivers and charge amplifier changed.** With the reworked drivers
and the smaller CMFB sinks the `wake` run at ss_cold stopped with 'Timestep too small' at VCM at 7.1 us, while
the runs at 1.32 V and -40 C and at 85 C reached READY at 6.25 us. Scratch copies of the stopped run reached
READY at 6.25 us with chgtol 1e-16 C alone, with chgtol 1e-16 C and trtol 2, and with a 0.5 ns largest step.
The deck now takes chgtol 1e-16 C and trtol 2, the channel bench's rerun settings, which also reached READY
at tt and ff_hot before CI. The wake_states and wake_glitch decks keep their settings.

**The channel bench overstated its timepoints.** It read ngspice's 'Transient timepoints', which counts every
timepoint tried, so the 28 % that the truncation-error test rejects were counted with the accepted ones. The
bench now reads 'Accepted timepoints' for its row and prints the rejected ones beside it.

**The bias-driven delays spread from 183 to 388 ns over the corners.** D_S was C VDD / I with a PTAT current.
The delays are now set by a resistor and a capacitor, and D_S is taken from two matched rising-edge delays.
