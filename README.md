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

The figures below come from one `signoff run signoff/omegaxl.toml` on the schematic netlists with estimated
wire loads (no block is drawn yet), run locally on a clean clone of this commit. The worst corner is named.
Rows that are not met or not measured stand in `signoff/pending` with their reason.

RESULTS_TABLE

The whole channel does not yet reach the end of its record: ngspice stops with 'Timestep too small' at a
circuit-made edge within the first tens of periods, at the 2 ns step and at the 1 ns rerun alike. The design
notes (Channel simulation) list what was tried. Until that is solved, the density rows, the ripple shift, the
active power, the mass leak and the channel's cost row are not measured.

## Use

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
| benches/ | the ngspice decks, the channel, chain and noise benches, the co-simulation wrapper of the sequencer, the bench sensor in Verilog-A |
| model/ | the loop study, the sensor model, the density estimator and the noise folding |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design notes and the design review table |
