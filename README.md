# omegaxl

omegaxl is a force-feedback readout for the capacitive proof mass of a MEMS accelerometer, in IHP SG13G2. It
is a one-bit electromechanical sigma-delta channel clocked at 1 MHz. Every period it senses the mass position
with a fully differential charge amplifier and correlated double sampling, shapes the sample with an active
switched-capacitor lead network, decides one bit, and pushes the mass with a half-period electrostatic force.
The mechanical resonator is the loop filter, so the density of the bitstream follows acceleration, from 0 at
-2 g to 1 at +2 g.

```
 CLK ─►┌────────┐ RST S1 S2 FW STB       ┌──────────┐ XP,XN ┌────────┐ YP,YN ┌───────────┐ D
 EN ──►│ phases │───────────────────────►│chargeamp │──────►│  lead  │──────►│ quantizer │──┬──► DOUT
       └───┬────┘ SNS FW ──┐             │ FC OTA   │       │ SC amp │       │ preamp    │  │
 EN ─►┌─────────┐          │        MASS►│ SC CMFB  │◄─dummy│        │       │ StrongARM │  │
 CLK─►│sequencer│─ BIAS_EN, AMP_EN,      │ CDS      │ cmim  └────────┘       │ SR latch  │  │
 OK ─►└─────────┘  LOOP_EN, READY        └──────────┘                        └───────────┘  │
 ┌──────┐ IAMP, ILD, IQ, ID, OK  ┌─────────────────────────────┐  BIT ◄────────────────────┘
 │ bias │───────────────────────►│ drivers (LV→HV level shift, │──► STOP, SBOT (VSS or VCM)
 └──────┘                        │ sg13_hv switches)           │──► FTOP, FBOT (VCM or VFB)
             VDDH, VCM, VFB ───►└─────────────────────────────┘
```

## Results

The figures below come from `signoff sim` runs of each bench on this commit's schematic netlists with
estimated wire loads (no block is drawn yet), at tt, ss_cold and ff_hot, at the supply and temperature
crossings that a row names and with the rows' mismatch samples, and the same benches run in CI's `signoff
run`. The channel figures come from a run outside sign-off, as noted below the table. The worst corner is
named. Rows that are not met or not measured stand in `signoff/pending` with their reason.

| Row | Limit | Figure | Bench, corner |
|---|---|---|---|
| Density at +1 g minus density at -1 g | 0.47 to 0.53 | 0.4837 at tt outside sign-off, from a noiseless transient. The loop study reads 0.420 with the budgeted electronic noise (design notes, Loop study). In CI the run outlasts its bound | channel |
| Density shift under supply ripple | at most 0.02 | fails at tt: the +1 g density falls by more than 0.02 however the record is read, and YP - YN before the strobe swings about ten times wider than without the ripple. No figure yet from a run of this project | channel |
| Active power | at most 280 uW | 183.9 uW at tt outside sign-off, as above | channel |
| Quantizer overdrive | at most 1 mV | 0.026 mV (the search step) | quantizer, tt |
| Quantizer overdrive with mismatch | at most 1 mV | 0.041 mV in 3 of 8 samples; the search does not start in 4 others, and 1 stops in the simulator | quantizer, tt mismatch |
| Electronic noise, 10 Hz to 1 kHz | at most 0.05 aF/rtHz | 0.0489 aF/rtHz at fast process, 1.08 V and 85 C, and 0.0477 at ff_hot, with the charge amplifier at the running channel's output common mode, the lead's own noise and the mass pin loaded as in the channel | noise, ff at 1.08 V and 85 C |
| Enable to ready | at most 10 us | 6.25 us | wake, ss_cold |
| Bias error at ready | at most 2 % | 0.0002 % | wake, ss_cold |
| Common-mode error at ready | at most 10 mV | 4.03 mV | wake, ss_cold |
| Power-down current | at most 2 uA | 1.14 uA | powerdown, ff_hot |
| Phase margin of every feedback loop | at least 60 deg | 64.9 deg, the charge amplifier's reset loop | loopgain, ff_hot |
| Bias start-up | at most 10 us | 1.66 us | startup, ss_cold |
| OK after start-up, at 1.08 and 1.32 V and -40 and 85 C | at least 90 % of VDD | 99.999 % | startup, ff_hot at 1.08 V |
| OK before the bias reaches a quarter of its current | at most 10 % of VDD | 0.17 % | startup, ss_cold |
| Enable to ready at 1.32 V and -40 C | at most 10 us | 6.25 us | wake, ss_cold at 1.32 V, VDDH 3.6 V and -40 C |
| Common-mode error from preset CMFB states (review R6) | at most 10 mV | 3.90 mV | wake_states, ss_cold |
| Reset residue at the first sample (review R3) | at most 1 % | 0.91 % | residue, ff_hot |
| Mass tie leakage (review R5) | at most 20 pA | 0.029 pA at tt outside sign-off; not measured at ff_hot | channel |
| Largest voltage on a high-voltage device (review R9) | at most 3.3 V | 3.22 V | drivers, ff_hot |
| Electrodes while VDD is missing (review R10) | at most 10 mV | 0.0051 mV | powerup, ss_cold |
| Lead gain A, in place | 18 to 22 | 20.47 | chain, ff_hot |
| Lead zero b, in place | 0.58 to 0.62 | 0.593 | chain, ss_cold |
| Lead offset at YP - YN | within 10 mV | 5.63 mV | chain, tt mismatch |
| CDS gain | at least 0.6 | 0.606 | chain, ss_cold |
| Reset opening to first sample | at least 4.6 tau | 4.69 tau | chain, ff_hot |
| Sense step to second sample | at least 4 tau | 5.00 tau | chain, tt |
| Smallest phase ordering margin | at least 2 ns | 3.37 ns | phases, ff_hot |
| Slowest electrode settling to 1 % | at most 10 ns | 8.82 ns | drivers, ss_cold |
| Slowest electrode settling to 1 % at 85 C | at most 10 ns | 9.51 ns | drivers, ss_cold at 85 C |
| Force switches' break-before-make gap | at least 0.5 ns | 0.96 ns | drivers, ff_hot |

The whole channel does not yet reach the end of its record in CI. A run of the three tt cases outside
sign-off, with no time bound and on the netlists of commit c8838a5, read a density difference of 0.4837 (0.7339
at +1 g, 0.2502 at -1 g), 183.9 uW and 0.029 pA of mass-tie leakage over a record of 100 periods that starts
60 periods after READY. Such a run takes 1500 accepted timepoints and 17 to 22 s of CPU a period, about an hour
for its 172 periods, against the channel bench's 30-minute bound, and ngspice still stops with 'Timestep too
small' at phase-generator edges in some cases (the bench then reruns the case once with a shorter step). The
design notes (Channel simulation) give the runs. Until the channel is cheaper to simulate, the density rows,
the active power, the mass leak and the channel's cost row stand in `signoff/pending`. The ripple shift stands
there because it fails at tt.

Each block's shortest bench was also run once outside CI at eight crossed corners, such as slow process
with the highest supply at -40 C or fast process with the lowest supply at 85 C (design notes, Crossed
corners). The cases that failed there are kept as rows at a locked corner with its supply or temperature set,
and stand in `signoff/pending` until they are mended, or are listed there where no row can set them.

## Use

DOUT is read at the rising edge of CLK, and the bitstream counts from 60 periods after READY, where the
channel bench's record starts.

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice with XSPICE and its Icarus co-simulation (d_cosim),
OpenVAF, Icarus Verilog, Yosys and the `signoff` command on your path, and Python 3 with numpy and scipy.

```
make sim      # the channel at the typical corner: prints the density difference
make check    # what CI runs: the tests and signoff run on every configuration
```

`make sim` runs the channel bench at tt and prints `diff`, the density at +1 g minus the density at -1 g,
with the transistor count and the simulation cost per clock period. It reports every 20 simulated periods of
each of its three runs, since a run takes many minutes. `make check` runs the Python tests and then
`signoff run signoff/omegaxl.toml`.

`signoff` is the project's sign-off tool and must be installed. Its last line is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE |
| rtl/ | the wake-up sequencer in SystemVerilog |
| flow/ | the sequencer's synthesis script and its netlist converter |
| benches/ | the ngspice decks, the channel, chain and noise benches, the generator of the drivers bench's HV stress list, the co-simulation wrapper of the sequencer, the bench sensor in Verilog-A |
| model/ | the loop study, the sensor model, the density estimator and the noise folding |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code and of the generated HV stress list |
| doc/ | design notes and the design review table |
