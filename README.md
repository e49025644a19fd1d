# certrim_railbuffer

certrim_railbuffer is a rail-to-rail input and output class-AB buffer on SKY130 for a sensor
interface chip. It drives the chip's ADC input and an analog test pin, 10 pF, with a unity-gain
bandwidth of at least 5 MHz from a 1.62 V to 1.98 V supply over -40 C to 85 C. A RANGE pin divides
every bias current by four for a low-power range, and a 6-bit sign-magnitude current DAC trims the
offset, with a production trim procedure in Python. An improved Wilson feedback mirror takes the
10 uA bench reference and roots the whole bias tree.

## 1 Block diagram

Each block is one hand-written ngspice subcircuit in `cells/`, and `cells/railbuffer.spice` joins
them into the top cell.

```
 IREF ──► wilson_mirror ──► bias_distribution ──┬──► input_pairs ──► summing_stage ──► output_stage ──► OUT
            ▲ RANGE           ▲ RANGE           ├──► summing_stage       ▲    ▲              │
                                                ├──► output_stage        │    └── trim_dac ◄─┼── TRIM5..0
                                                └──► trim_dac         INP, INN   Cm1, Cm2 ◄──┘
```

| Cell | Contents |
|---|---|
| wilson_mirror | improved four-transistor lvt NMOS Wilson mirror, M2 and M3 switched from four units to one by RANGE |
| bias_distribution | lvt PMOS master, NMOS line, source and cascode bias with RANGE-switched resistors, class-AB replica stacks, trim master, core references |
| input_pairs | nfet_01v8_lvt and pfet_01v8_lvt pairs in weak inversion, L = 4 um tail mirrors, p pair in its own n-well |
| summing_stage | folded cascode with PMOS sources, PMOS and NMOS cascodes, NMOS mirror and floating current source |
| output_stage | floating class-AB control, lvt output devices, cascoded Miller capacitors of 1.5 pF each |
| trim_dac | 31 unit sinks on VTRIM in 16-8-4-2-1 groups, sign steering into DN1 or DN2, off bits dumped to VDD |
| trim_master | replica of the input p pair unbalanced by a RANGE-switched res_high_po drop, whose difference current sets the trim unit on VTRIM |

## 2 Results

The figures below come from the transistor schematics of all six blocks, with estimated wire loads
and no layout. Each row gives the worst value over the corners tt (1.8 V, 27 C), ss_cold (1.62 V,
-40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with the corner where it occurs.
They were made by `make signoff` (`signoff run signoff/railbuffer.toml`) as called by `.ci/run`
on a clean clone of commit ad871cc, on 2026-12-25. Trim rows are over 20 fixed-seed mismatch
samples at tt.

| Row | Limit | Fast range | Low-power range | Source |
|---|---|---|---|---|
| Phase margin, unity gain, 10 pF | at least 55 deg | 79.2 deg (ss_cold) | 80.9 deg (ss_cold) | schematic |
| Unity-gain bandwidth at 0.9 V | at least 5 MHz fast, 1 MHz low power | 11.1 MHz (ss_hot) | 3.67 MHz (ss_hot) | schematic |
| Static follower error, 0.15 V to VDD - 0.15 V | at most 3 mV | 0.092 mV (ss_hot) | 0.086 mV (tt) | schematic |
| 0.3 V to 1.3 V step, settling to 1 mV, typical | at most 1 us fast, 4 us low power | 0.225 us (tt) | 0.641 us (tt) | schematic |
| 0.3 V to 1.3 V step, settling to 1 mV, all corners | at most 1 us fast, 4 us low power | 0.301 us (ss_cold) | 0.955 us (ss_cold) | schematic |
| Start-up, every branch within 10% after VDD crosses 1.62 V | at most 20 us | 1.37 us (ff_cold) | 1.86 us (ff_cold) | schematic |
| Quiescent current at tt, reference included | at most 400 uA fast, 100 uA low power | 238 uA | 87.3 uA | schematic |
| Overlap of the input pairs at VDD/2 | at least 90% | 95.4% (ff_cold) | | schematic |
| Trim range, lesser side, 0.9 V | at least 8 mV | 11.1 mV (ss_cold) | 11.5 mV (ss_cold) | schematic |
| Offset after trim, 0.9 V, every sample | at most 0.4 mV | 0.233 mV | | schematic |
| Offset before trim, sigma | reported | 2.68 mV | | schematic |
| Offset after trim, low power, held code | reported | | 0.555 mV worst | schematic |
| Offset after trim, 0.15 V and VDD - 0.15 V | reported | 5.86 mV and 2.90 mV worst | | schematic |
| Drift of the trimmed offset to -40 C and 85 C (stretch) | at most 1.0 mV | 0.368 mV worst | | schematic |
| Model against transistor bandwidth | at most 15% | not built | not built | model |
| THD at 1 kHz, 1.2 Vpp (stretch) | at most -70 dBc | not built | | model |
| Wilson output resistance (stretch) | reported | 121 to 174 Mohm | | schematic |
| gm3*ro2*ro3 over the simulated Wilson output resistance (stretch) | reported | 0.91 to 0.95 | | schematic |

The hand formula comes out 5 to 9% below the simulated Wilson output resistance with this sizing,
because the body effect of M2 and the 10 Mohm reference source, which the formula leaves out,
partly cancel. Near the rails only one input pair conducts, so the code found at 0.9 V leaves that
pair's own offset there. The operating margins of the plan are held in rows of the project's own,
listed in `signoff/railbuffer.toml`. The least saturation margin is 53.8 mV (ss_hot, low power,
input at 0.15 V), and VDD - V(IREF) is at least 0.365 V (ss_cold).

The drawn core is signed off on its own (section 5), and the whole-buffer rows above still
simulate its schematic. The Verilog-A model and the remaining parts are not built yet. Every open
item stands in `signoff/pending`, which `make signoff` prints, so sign-off ends SIGNOFF OPEN.

## 3 Ports

The ports of the top cell `railbuffer` are listed in order below.

| Port | Kind | Function |
|---|---|---|
| VDD | supply | 1.62 V to 1.98 V |
| VSS | ground | |
| INP | analog in | non-inverting input, 0 to VDD |
| INN | analog in | inverting input, tied to OUT in unity gain |
| OUT | analog out | drives 10 pF |
| IREF | current in | 10 uA sunk by the Wilson mirror, pin at least 0.36 V below VDD at ss, -40 C |
| RANGE | static in | 1 selects the low-power range |
| TRIM5 | static in | trim sign, 1 subtracts |
| TRIM4..TRIM0 | static in | trim magnitude, TRIM0 the LSB |

The offset is V(OUT) - V(INP) in unity gain. With TRIM5 = 0 a code adds about +code x 0.34 mV to
it at tt, with TRIM5 = 1 it subtracts, and code 0 injects no current.

## 4 Trim procedure

`railbuffer/trim.py` is written against a measurement function, so the same code serves the
ngspice bench and a production tester. It measures the offset at 0.9 V at all 64 codes, merges +0
and -0 (rejecting the record when they differ by more than 0.1 LSB) and fits a line to offset
against signed code. A record is rejected for a step of the wrong sign or more than 50% from the
design step, for any code more than 2 LSB from the line, and for a missing or non-finite reading.
The code of least absolute offset is chosen, the smaller magnitude on a tie. A part is reported out
of range only when that code is +31 or -31 and its offset exceeds 0.4 mV. The trim bench
(`benches/trim.py`) runs the procedure on each mismatch sample in the fast range at 0.9 V and 27 C,
then holds the code for the low-power, near-rail and temperature measurements.

## 5 Layout

The core, `input_pairs`, is drawn by `layout/input_pairs.tcl` from the kit's Magic device
generators and signed off extracted, with capacitance only, in `signoff/input_pairs.toml`. Every
device is split into two-finger units, each in its own guard ring. The units of each device are
listed below.

| Device | Model | Unit W / L (um) | Units | Placement |
|---|---|---|---|---|
| XMN1, XMN2 | nfet_01v8_lvt | 10 / 0.5 | 4 each | two-row quad, ABBA over BAAB |
| XMP1, XMP2 | pfet_01v8_lvt | 10 / 0.35 | 4 each | two-row quad, ABBA over BAAB |
| XMNT, XMNTR | nfet_01v8 | 20 / 4 | 2 and 3 | one row, interdigitated R T R T R |
| XMPT, XMPTR | pfet_01v8_lvt | 20 / 4 | 2 and 3 | one row, interdigitated R T R T R |

Every row ends in a dummy unit whose gate, drain, source and guard ring share one net (VSS, PS or
VDD), so LVS drops it as a shorted device. The p pair lies in one n-well tied to its common source
PS, and the p tail keeps VDD as its body. The strips leave each unit on metal1 to metal2 tracks
beside the row, and metal3 risers join the tracks and carry the ports. The cell measures 88 um by
78 um.

![Layout of input_pairs](doc/input_pairs_layout.png)

LVS cannot see a difference between the source straps of two matched devices, so
`railbuffer/straps.py` measures them in the GDS. A strap is the metal1 that carries a finger's
source contacts out to its first via, and its length is taken as area over width. The row
strap_mismatch holds the largest difference of the mean strap length within a pair or a tail
mirror to 0.05 um, and the drawn straps are equal. The planted fault
`tests/faults/long_strap.patch` runs one XMN1 strap 2 um past its track, which LVS still matches
and the row catches.

## 6 Use

The project needs `signoff`, the sign-off command installed on the team's machines, besides
ngspice and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run`
is a sign-off. Two commands build and check everything, and each installs what it needs (numpy,
scipy, pytest, matplotlib and klayout from PyPI into `build/venv`). Magic draws the core's GDS
into `build/` first:

```
make test       # measurement, trim-procedure and strap-check tests
make signoff    # make layout, signoff run on each configuration, then the pending list
```

`make blocks` runs the trim DAC's own block check over all codes at the four corners. While
designing, `signoff sim signoff/railbuffer.toml BENCH --corner tt` runs one bench at one corner.

Two more targets run configurations kept outside `signoff/`, so CI does not run them, and their
results are recorded in `doc/runs.rst`. `make crossings` runs the shortest bench of each block at
the range crossings of `benches/crossings.toml` (slow transistors with low passives, fast ones with
high passives). `make schematic-core` runs `benches/schematic_core.toml`, whose benches read the
input core's devices by name and so serve only while the core is a schematic. Both use two cores
unless `JOBS` says otherwise.

## 7 Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests or runs that cover them.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/runs.rst`: runs made outside CI and their results.
- `doc/input_pairs_layout.png`: the drawn core, made by `doc/plot_layout.py` from the built GDS.
