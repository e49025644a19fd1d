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
                                                ├──► trim_dac         INP, INN   Cm1, Cm2 ◄──┘
                                                └──► gm_steering ◄──► NS, PS of input_pairs; DN1, DN2
```

| Cell | Contents |
|---|---|
| wilson_mirror | improved four-transistor lvt NMOS Wilson mirror, M2 and M3 switched from four units to one by RANGE |
| bias_distribution | lvt PMOS master, NMOS line, source bias, PMOS and NMOS cascode biases that both follow the output PMOS's Vsg through ratios of RANGE-switched resistors, class-AB replica stacks with their PMOS twin's n-well on its source, trim master, core references |
| input_pairs | nfet_01v8_lvt and pfet_01v8_lvt pairs in weak inversion, L = 4 um tail mirrors, p pair in its own n-well |
| gm_steering | constant-gm current switches on the pairs' common sources NS and PS, their references from replicas of each tail's turn-off, the steering mirrors (kp = 0.8 into NS, kn = 3.0 into PS) and copies of the p switch current into the PMOS folding nodes (`doc/input_stage.rst`) |
| summing_stage | folded cascode with PMOS sources whose cascodes drain into the NMOS side (NL and GN), PMOS top sources feeding PL and GP, a PMOS copy of the control from PL into NL, NMOS cascodes and an NMOS mirror split into a quarter and a RANGE-switched rest |
| output_stage | floating class-AB control and lvt output devices, each a quarter and a RANGE-switched rest so that every device keeps its density in both ranges, cascoded Miller capacitors of about 2.2 pF each |
| trim_dac | 31 unit sinks on VTRIM in 16-8-4-2-1 groups, sign steering into DN1 or DN2 through lvt side switches, off bits dumped to VDD |
| trim_master | replica of the input p pair unbalanced by a RANGE-switched res_high_po drop, whose difference current sets the trim unit on VTRIM |

## 2 Results

The figures below are the worst over the five corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.62 V, 85 C), with the corner where
each occurs. They come from `make signoff` on commit c0a1435 on 2026-12-26 (run S1 of the
datasheet), which runs `signoff run` on both configurations. Both ended SIGNOFF PASS, with all 59
rows of signoff/railbuffer.toml met and both planted faults caught. The input core,
`input_pairs`, is its layout extracted with capacitance (marked extracted core), and the other
blocks are their schematics. Mismatch rows are over 20 fixed-seed samples at tt. The checks of
the drawn core alone, from the same run, are in section 5. Antenna rules are not run, and density
rules are not run on the core: signoff runs them only on cells marked density = true, and the core
is not. The datasheet, `doc/datasheet.rst`, gives every figure at every corner in both ranges, the
trim procedure as a production step, the further figures and the model.

| Row | Limit | Fast range | Low-power range | Source |
|---|---|---|---|---|
| Phase margin, unity gain, 10 pF, 0.9 V | at least 55 deg | 82.1 deg (ss_cold) | 85.8 deg (ff_cold) | extracted core |
| Gain margin, 10 pF, 0.9 V and 0.15 V from each rail (own row) | at least 10 dB | 11.5 dB (ss_hot, 0.15 V) | 15.5 dB (ss_hot, 0.15 V) | extracted core |
| Phase margin, 22 pF, 0.9 V (own row) | at least 45 deg | 77.7 deg (ss_cold) | 83.8 deg (ff_cold) | extracted core |
| Gain margin, 22 pF, 0.9 V (own row) | at least 6 dB | 10.9 dB (ff_cold) | 13.7 dB (ff_cold) | extracted core |
| Unity-gain bandwidth at 0.9 V | at least 5 MHz fast, 1 MHz low power | 6.55 MHz (ss_hot) | 1.90 MHz (ss_hot) | extracted core |
| Unity-gain bandwidth at 0.15 V (own row) | at least 5 MHz fast, 1 MHz low power | 7.23 MHz (ss_hot) | 2.34 MHz (ss_hot) | extracted core |
| Unity-gain bandwidth at VDD - 0.15 V (own row) | at least 5 MHz fast, 1 MHz low power | 6.11 MHz (ss_hot) | 1.83 MHz (ss_hot) | extracted core |
| Static follower error, 0.15 V to VDD - 0.15 V | at most 3 mV | 0.283 mV (ff_hot) | 0.692 mV (ff_hot) | extracted core |
| 0.3 V to 1.3 V step, settling to 1 mV, typical | at most 1 us fast, 4 us low power | 0.261 us (tt) | 0.951 us (tt) | extracted core |
| 0.3 V to 1.3 V step, settling to 1 mV, all corners | at most 1 us fast, 4 us low power | 0.303 us (ss_hot) | 1.11 us (ss_hot) | extracted core |
| 0.5 V step into 0.15 V from a rail and back, trim code 31 (own row) | at most 1 us fast, 4 us low power | 0.234 us (ss_hot, VDD side) | 0.848 us (ss_hot, VDD side) | extracted core |
| Start-up, every branch within 10% after VDD crosses 1.62 V | at most 20 us | 1.18 us (ff_cold) | 1.80 us (ss_cold) | extracted core |
| Start-up with IREF before VDD or 5 us after it (own row) | at most 20 us | 6.76 us (ss_cold, late) | 9.89 us (ss_cold, late) | extracted core |
| Start-up, 20 mismatch samples at tt | at most 20 us | 0.409 us | 2.01 us | extracted core |
| Supply current at the end of the ramp against idle, three reference cases (own row) | within 2% | 0.0011% (ss_cold) | 0.0029% (tt) | extracted core |
| Quiescent current at tt, reference included | at most 400 uA fast, 100 uA low power | 300.0 uA | 84.74 uA | extracted core |
| Quiescent current, 20 mismatch samples at tt | at most 400 uA fast, 100 uA low power | 308.8 uA | 89.19 uA | extracted core |
| Overlap of the input pairs at VDD/2 | at least 90% | 99.57% (ss_cold) | 99.99% (ss_hot, own row) | extracted core |
| Same, 20 mismatch samples at tt and at ff_cold (own row) | at least 90% | 99.998% | 99.998% | extracted core |
| Largest over least input gm, 0.15 V to VDD - 0.15 V (own row) | at most 1.35 | 1.19 (ss_hot) | 1.28 (ss_hot) | extracted core |
| Trim range, lesser side, 0.9 V | at least 8 mV | 8.64 mV (ff_cold) | 8.50 mV (ff_cold, own row) | extracted core |
| Offset after trim, 0.9 V, own code, every sample | at most 0.4 mV | 0.149 mV | 0.183 mV (own row) | extracted core |
| Offset before trim, sigma | reported | 3.65 mV | | extracted core |
| Offset after trim, low power, fast code held | reported | | 4.53 mV worst | extracted core |
| Offset after trim, 0.15 V and VDD - 0.15 V | reported | 5.93 mV and 5.42 mV worst | | extracted core |
| Drift of the trimmed offset to -40 C and 85 C (stretch) | at most 1.0 mV | 0.673 mV worst | | extracted core |
| Model against transistor bandwidth | at most 15% | 1.57% (ss_cold) | 0.290% (ss_hot) | model, extracted core |
| Model's own bandwidth at 0.9 V (own row) | at least 5 MHz fast, 1 MHz low power | 6.57 MHz (ss_hot) | 1.90 MHz (ss_hot) | model |
| THD at 1 kHz, 1.2 Vpp (stretch) | at most -70 dBc | -84.1 dBc (ff_hot) | | model |
| Wilson output resistance (stretch) | reported | 121 to 176 Mohm | | schematic |
| gm3*ro2*ro3 over the simulated Wilson output resistance (stretch) | reported | 0.91 to 0.95 | | schematic |

The operating margins of the design are held in further rows of the project's own, listed in
`signoff/railbuffer.toml` and met at every corner, as the next table shows (run S1).

| Own row | Limit | Worst | Where |
|---|---|---|---|
| Least Vds - Vdsat of the saturated devices | at least 50 mV | 69.0 mV fast, 84.4 mV low power | ff_hot |
| V(GP) - V(GN) | at least 300 mV | 312.3 mV | ss_cold, low power |
| Folding nodes from their rail | at least 150 mV | 167.7 mV | ff_hot, fast |
| Room under each class-AB replica stack | at least 100 mV | 328.8 mV | ss_cold, low power |
| Wilson output above Vgs(M3) + Vdsat(M2) | at least 100 mV | 156.6 mV | ss_cold, fast |
| VDD - V(IREF) | at least 200 mV | 364.4 mV | ss_cold |
| Mirrored copy against its design current, fast range | at most 10% | 6.56% | ff_cold |
| Fast to low-power ratio of a Wilson-fed branch, from four | at most 10% | 7.32% | ff_cold |

The trim unit follows the pairs' gm rather than the bias current, so it falls by 3.31 to 3.41
with RANGE in run S1 and is printed apart from the ratio row; that miss of the ratio of four
stands in `signoff/pending` as trim_unit_ratio. Near the rails only one input pair conducts, so
the code found at 0.9 V leaves that pair's own offset there. The hand formula comes out 5 to 9%
below the simulated Wilson output resistance with this sizing, because the body effect of M1
raises the impedance at the mirror's input node more than the 10 Mohm reference source lowers it.
With a 1 Mohm source the formula overstates by up to a factor of 2.1 (datasheet, section 8).

The same benches were run outside CI at the crossings of slow transistors with low passives, fast
ones with high passives, and the kit's fs and sf corners (`make crossings` on the work tree of
commit 38fa5da, whose circuits are those of c0a1435, `doc/runs.rst` section 22). Every row holds
at the seven crossings but two: headroom_saturation on the class-AB replica diode at the kit's fs
corner, 85 C (38.0 mV in low power, 41.4 mV fast), and trim_range at ss_cold_lowrc (7.75 mV fast,
7.58 mV in low power) and at sf_cold_highrc in the fast range (7.06 mV). Both stand in
`signoff/pending` under crossing_misses. signoff does not run the crossings and judges none of
their figures.

The Verilog-A model (`model/railbuffer.va`, datasheet section 9) takes every parameter from block
runs at the same corner and range, made by the model testbench `benches/model.py`, and is compared
with the transistor loop in the same command. The planted fault `tests/faults/miller_triple.patch`
draws both Miller capacitors at three times their area, and the model's own bandwidth row catches
it (2.20 MHz at ss_hot in run S1). The model's input gm against common mode holds each pair's
turn-on but not the constant-gm steering, so away from 0.9 V it reads up to 1.44 times the
transistors' gm (tt, 0.15 V, fast range, datasheet section 9.3); that gap stands in
`signoff/pending` as model_gm_steering.

Supply rejection, noise, slew rate, output swing and THD on transistors hold no row. They were run
at the five corners in both ranges (`make recorded-figures` and `make thd-transistors` on the same
work tree, run R1, datasheet section 7). THD at 1 kHz and 1.2 Vpp on transistors is -86.7 dBc at
worst there (ff_hot, fast range), and the model's stretch row gives -84.1 dBc at the same corner.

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
of range only when that code is +31 or -31 and its offset exceeds 0.4 mV. The trim register holds
one code for each range, so the procedure runs once with RANGE low and once with RANGE high, 128
readings in all, and a rejected record in either range writes neither code. The trim bench
(`benches/trim.py`) runs both on each mismatch sample at 0.9 V and 27 C, then measures the low-power
range with its own code and with the fast code held, and the fast code near each rail and at
-40 C and 85 C.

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
beside the row, and metal3 risers join the tracks and carry the ports. The two rows of each quad
take their drain tracks in swapped order (NS, DN1, DN2 below the lower row and NS, DN2, DN1 above
the upper one), so each quad maps onto itself, XMN1 onto XMN2 and DN1 onto DN2, when turned about
its centre, and the riser columns left and right mirror each other. Each tail faces its pair with
a rail track between its reference and output tracks, so NS and PS climb about 20 um of metal3
instead of 33 and 36 um. Every guard ring is strapped in metal1 over each vertical side and along
its gate side, and tied to its rail (or to PS in the p pair) at every unit. The cell measures
69.6 um by 73.1 um (5089 um2).

![Layout of input_pairs](doc/input_pairs_layout.png)

LVS cannot see a difference between the straps of two matched devices, so `railbuffer/straps.py`
measures them in the GDS. Each source or drain strip's own path, from its contacts through li,
metal1 and the via onto the first conductor that another strip shares, is solved as a resistive
mesh with the kit's sheet and contact resistances. Within each pair the sources and the drains
are compared, and within each tail mirror the sources. The figure is the largest difference
between the quantiles of the two devices' path resistances, so every strip is compared with its
counterpart. The row strap_mismatch holds it to 27 mohm, the resistance of 0.05 um of the
narrowest strap drawn (metal1, 0.23 um). The planted fault `tests/faults/long_strap.patch` runs
one XMNT source strap 2 um past its track and back, which DRC and LVS pass and the row catches
at 2409 mohm. The row capacitance_balance (`railbuffer/capacitance.py`) holds the extracted wiring
capacitance of DN1 and DN2, DP1 and DP2, and INN and INP within 2% of each other. The figures of
the drawing are given below, from `signoff run signoff/input_pairs.toml` in run S1 (`make
signoff` on commit c0a1435).

| Check | Limit | Figure |
|---|---|---|
| DRC, LVS | no error, match | no violation, 8 devices and 12 ports match |
| Overlap at VDD/2, five corners | at least 90% | 99.57% (ss_cold) |
| Strap path resistance difference | at most 27 mohm | 0 mohm |
| Wiring capacitance difference | at most 2% | 0.18% (DN1 22.55 fF, DN2 22.51 fF) |
| Planted long strap | caught | 2409 mohm |

## 6 Use

The project needs `signoff`, the sign-off command installed on the team's machines, besides
ngspice and the SKY130 kit under `PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run`
is a sign-off. Two commands build and check everything, and each installs what it needs (numpy,
scipy, pytest, matplotlib and klayout from PyPI into `build/venv`). Magic draws the core's GDS
and OpenVAF compiles the model (`make model`, `build/railbuffer.osdi`) into `build/` first:

```
make test       # measurement, trim-procedure, strap and capacitance tests
make signoff    # make layout and model, signoff run on each configuration, then the pending list
```

`make blocks` runs the trim DAC's own block check over all codes at the four corners. While
designing, `signoff sim signoff/railbuffer.toml BENCH --corner tt` runs one bench at one corner.

Seven more targets run configurations kept outside `signoff/`, so CI does not run them, and their
results are recorded in `doc/runs.rst`. `make crossings` runs the shortest bench of each block at
the range crossings of `benches/crossings.toml` (slow transistors with low passives, fast ones with
high passives). `make schematic-core` runs `benches/schematic_core.toml`, whose benches read the
input core's devices by name and so serve only while the core is a schematic.
`make recorded-figures` runs the datasheet figures that hold no row (supply rejection, noise, slew
rate and output swing) from `benches/recorded.toml` at the five corners in both ranges, and
`make thd-transistors` runs THD on transistors there. `make plots` runs the benches behind the
datasheet plots and draws them into `doc/`, and `make model-plots` draws the model against the
transistors at tt. `make load-sweep` runs the loop at 2 to 47 pF and a 10 mV step at 10 and
22 pF, at tt and ss_cold in both ranges, and writes their table and plot into `doc/`. All seven
use two cores unless `JOBS` says otherwise, and log into `build/runs/`.
`make datasheet-tables` rewrites the datasheet's generated tables from the last sign-off run of
the buffer and the logs of the last `make recorded-figures` and `make thd-transistors`.

## 7 Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests or runs that cover them.
- `doc/design_notes.rst`: the design failures met so far, with cause and fix.
- `doc/runs.rst`: runs made outside CI and their results.
- `doc/attempts/`: rows still missed, with their analysis and the attempts made on them.
- `doc/input_pairs_layout.png`: the drawn core, made by `doc/plot_layout.py` from the built GDS.
- `doc/datasheet.rst`: the datasheet, with `doc/datasheet_results.rst`, `doc/datasheet_trim.rst` and
  `doc/datasheet_model.rst` generated from a sign-off run, and `doc/datasheet_further.rst` from
  the recorded-figure logs, by `doc/datasheet_tables.py` (`make datasheet-tables`).
- `doc/model_gm.png` and `doc/model_step.png`: the model against the transistors, made by
  `doc/plot_model.py` from the runs of `make model-plots`.
- `doc/wilson_rout.png`, `doc/loop_gain.png`, `doc/follower_error.png` and
  `doc/branch_currents.png`: datasheet plots, each made by the `doc/plot_*.py` script of the same
  subject from the runs of `make plots` (run R2 of the datasheet, `doc/runs.rst`, section 23).
- `doc/datasheet_load.rst` and `doc/load_margins.png`: loop margins and step overshoot against
  load, made by `doc/load_sweep_table.py` and `doc/plot_load_margins.py` from the runs of
  `make load-sweep`.
