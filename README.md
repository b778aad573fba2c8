# hipeakshaper

hipeakshaper is one analog channel of an energy-resolving X-ray spectroscopy
readout ASIC in SKY130. A charge-sensitive amplifier (CSA) integrates the
charge of one photon from a 0.3 pF pixel on a 13.3 fF feedback capacitor, a
programmable CR-RC4 gm-C shaper filters the step (peaking time code x 0.5 us,
code 1 to 15), four gain stages bring the gain to 250 mV/fC, and a PMOS
source follower drives a 2 pF charge receiver. The CSA is reset by one NMOS
switch whose off-state gate voltage follows a replica of the input device
less a fixed shift, so that the switch sees the same negative gate-source
voltage at every corner. A test-pulse switch injects a charge set by two
tester pin levels.

```
              vtph vtpl  tp           c0..c3                        iref
                |    |    |              |                            |
             +--+----+----+-+   +--------+--------------------------+ +---+---+
             |  tp_switch   |   | CR  RC1 G1  RC2 G2  RC3 G3  RC4 G4 | | bias  |--> every block
             +------+-------+   | gm_cell + cap_bank, five sections  | +-------+
                    | tpn       | gain_stage after each RC           |
 sensor -> in --+---+-----+     +--+-----------------------------+---+
 0.3 pF         |  csa    |--------+ csa_out                     +--> out_follower --> out
 10 pA          +---+-----+                                               (2 pF receiver)
                    | rstg, blank
             +------+-------+
 rst ------> |  reset_ctrl  |  input replica, off-level shift, slow release, blanking
             +--------------+
```

The reset returns `in` not to `csa_out` but to `fb`, which `csa_return`
holds above `csa_out` by a shift through a 511 kohm poly resistor. The
shift's current is the input replica's gate voltage less vdd/4, over
resistors matched to the shift resistor, so `csa_out` rests near vdd/4
(0.33 to 0.40 V) at every corner and five full-scale steps fit below the
amplifier's top.

While rst is high and for about 1 us after it (blank), the CR units are
parked between csa_out and vref, so the reset step never reaches the
shaper. The shaper then settles with its own time constants, and the
channel's benches fire their first charge 5 us after rst falls at code 1
and 35 us after it at code 15, where the baseline has settled to within
1 % of the pulse over the peaking time before the charge. The code may
change only while rst is high.

## 1 Results

The figures below come from one run of `.ci/run` (`make test`) on this
revision in a clean clone, in ngspice 45 with the kit's models. Every
block is simulated from its schematic (xschem netlists of the leaf cells
and the SPICE levels above them) except `csa`, which every bench simulates
from its drawn layout, extracted with its wiring capacitance. Every charge
is exact (`charge` in `benches/stimulus.sp`, tested against an ideal
capacitor), and the only leakage at `in` is the sensor's 10 pA and the
devices' own. The channel's corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap
low). The crossings that the configurations run are ss_cold_low (ss,
1.62 V, -20 C, low passives), ff_hot_low (ff, 1.62 V, 85 C, low passives),
tt_cold_low (tt, 1.62 V, -20 C, low passives) and ff_hot_high (ff, 1.98 V,
85 C, high passives). Rows with mismatch give their five samples as a
range.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | tt_cold_low | ff_hot_high | Status |
|---|---|---|---|---|---|---|---|---|---|
| Peaking time, code 1 (us) | 0.375 to 0.625 | 0.491 | 0.582 | 0.418 | 0.379 | 0.415 | 0.3765 | 0.646 | missed at ff_hot_high |
| Peaking time, code 15 (us) | 5.625 to 9.375 | 7.18 | 8.62 | 5.86 | 5.32 | 5.85 | 5.38 | 9.52 | missed at ss_cold_low, tt_cold_low and ff_hot_high, and failing at ff, -20 C with low passives (1.62 and 1.98 V), which no configuration runs |
| Gain at 1 us, code 2 (mV/fC) | 200 to 300 | 252.9 | 221.0 | 268.5 | 281.5 | 261.7 | 284.6 | 207.7 | met |
| Gain, five samples at tt (mV/fC) | 200 to 300 | 251.4 to 254.2 | | | | | | | met |
| Gain of the peaking bench, codes 1 / 15, 4500 e- (mV/fC) | 200 to 300 | 253.8 / 252.1 | 217.5 / 220.3 | 272.2 / 271.2 | 279.6 / 284.7 | 262.3 / 269.3 | 285.0 / 287.8 | 207.0 / 208.2 | within |
| Gain of the channel bench, codes 1 / 15, 9000 e- (mV/fC) | 200 to 300 | 254.1 / 253.2 | 218.5 / 223.3 | 277.7 / 277.0 | 281.8 / 287.1 | 264.0 / 275.1 | 285.2 / 289.5 | 210.9 / 212.1 | within |
| ENC at 1 us, .noise estimate (e- rms) | at most 200 | 125.7 | 114.7 | 140.2 | 113.8 | 141.3 | 115.1 | 138.9 | met |
| Integral nonlinearity, 0 to 9000 e- (% FS) | under 1 | 0.08 | 0.22 | 0.63 | 0.20 | 0.27 | 0.04 | 0.59 | met |
| INL, five samples (% FS) | under 1 | | | | 0.10 to 0.32 | 0.21 to 0.66 | | | met |
| Fifth of five stacked steps, code 2 (%) | within 5 | -0.18 | -0.17 | -0.17 | -0.19 | -0.22 | -0.21 | -0.04 | met |
| Fifth of five stacked steps, code 15, 45 us apart (%) | within 5 | -0.04 | -0.07 | -0.00 | -0.19 | -0.13 | -0.20 | -0.02 | met |
| Gain stages, least saturation margin at the fifth peak (mV) | at least 50, no row | 82.2 | 63.0 | 67.4 | 62.1 | 67.2 | 64.5 | 86.1 | printed by the stack bench |
| Test pulse against 9000 e-, typical trim (%) | 5 at tt, 10 elsewhere | -0.10 | +2.35 | -4.07 | -5.99 | -5.08 | -5.16 | +4.88 | met |
| Test pulse, five samples (%) | within 10 | | +2.17 to +2.43 | -4.17 to -4.06 | | | | | met |
| Power, including iref (mW) | at most 1.2 at tt | 0.800 | 0.702 | 0.897 | 0.703 | 0.732 | 0.704 | 0.897 | met |
| Main function, misses | 0 | 0 | 0 | 0 | 2 | 0 | 4 | 5 | missed at three crossings, all peaking, and failing at ff, -20 C with low passives (1.62 and 1.98 V), which no configuration runs; there its code-15 charges peak outside the window |
| Main function, five samples (misses) | 0 | 0 in each | 0 in each | 0 in each | | | | | met |
| CSA loop margin, reset open (deg) | at least 60 | 74.8 | 75.5 | 77.4 | 77.4 | 78.4 | 77.5 | 75.2 | met |
| CSA loop margin, reset on (deg) | at least 45 | 85.5 | 57.1 | 88.5 | 55.0 | 80.5 | 73.8 | 91.0 | met |
| Shaper loops, worst margin (deg) | at least 60 | 69.0 | 69.3 | 69.1 | 68.9 | 69.3 | 68.6 | 69.8 | met |
| Local loops (vref amplifier, off-level shift, gm_cell mirrors), worst margin (deg) | at least 60 | 70.8 | 75.1 | 70.6 | 71.3 | 70.3 | 67.7 | 75.6 | met |
| Bias start-up from a supply ramp (us) | at most 20 | 8.69 | 10.03 | 7.88 | 9.17 | 9.15 | 9.33 | 8.67 | met |
| Reset switch current into in (pA) | at most 1 | 0.003 | 0.003 | 0.247 | 0.003 | 0.255 | 0.003 | 0.259 | met |
| Reset switch current, five samples (pA) | at most 1 | | 0.003 | 0.23 to 0.25 | | | | | met |
| csa alone, fifth of five steps (%) | within 5 | +0.02 | -0.23 | +0.09 | -0.25 | +0.22 | | | met |
| csa alone, leakage into in read between steps (pA) | 9.5 to 10.5 | 9.99 | 10.00 | 10.32 | 9.99 | 10.31 | | | met |
| csa alone, reset pedestal (mV) | budget 40, no row | 28.1 | 26.0 | 29.4 | 34.1 | 28.8 | | | within budget |

Every figure in the table is from the drawn and extracted csa with the
other blocks on their schematics; the last three rows are the drawn
amplifier on its own. The power row is judged at tt only; its figures at
the other corners come from `signoff sim` of the power bench at each
corner on the same revision, because the channel keeps 0.9 mW as its own
budget for a later noise revision. The two rows of bench gains are the
pulses that the peaking and channel benches fire; the rows that judge
them are the peaking rows and the main function, which also hold each
pulse's gain to 200 to 300 mV/fC. The csa's own configuration,
`signoff/csa.toml`, also holds the layout to zero DRC errors in Magic and
KLayout and to an LVS match; it ends `SIGNOFF PASS`. The amplifier
occupies 5435 um2 (59.6 x 91.2 um). The rows of the project's own are the
reset switch's current, the local loops, the code-15 stack, the csa's
leakage, the gain and main function at every corner, and the mismatch
samples at ss_cold, ff_hot, ss_cold_low and ff_hot_low. The gain stages'
saturation margin is a figure that the stack bench prints, not a row.

Over the seven corners the lowest gain is the code-1 pulse of the peaking
bench at ff_hot_high (207.0 mV/fC) and the highest the code-15 pulse of
the channel bench at tt_cold_low (289.5 mV/fC), 3.5 % inside the window
at each end. Cf is a string of four 5 x 5 um MIM units (13.3 fF), whose
smaller spread over the cap corners narrowed the gain's span to 1.40, and
whose size keeps five code-15 steps, the 10 pA ramp over the 215 us
before the reset and the reset pedestal below the amplifier's top (design
notes, section 18).

The stretch rows are printed by the same run and gate nothing. ENC of
130 e- is met at tt, ss_cold and the two cold crossings, and missed at
ff_hot, ff_hot_low and ff_hot_high (141.3 e- at ff_hot_low): the larger Cf
raised the shaper's share of the noise. Peaking within 15 % is met only
at tt, at both codes.

The channel ends `SIGNOFF OPEN` and so do the crossings. What is not met
is listed in `signoff/pending` with its reason: at the crossings the
peaking time at code 1 (ff_hot_high only) and at code 15 and, through
them, the main function. The peaking time at code 15 is out of reach
over the passive corners and temperature together, and it also fails at
fast, cold corners with paired passives. Each of the two peaking rows has
three attempts in `doc/design_notes.rst`. The model's agreement, the
sequencer's rows and the datasheet are not built yet.

![layout of csa](doc/csa_layout.png)

## 2 Use

Two commands do all the set-up on a fresh machine of this project's kind:

| Command | What it does |
|---|---|
| `make` | netlists the leaf cells, draws the csa and runs the `channel` bench at typical, printing its figures |
| `make test` | what CI runs: the Tcl tests, `signoff run` on `signoff/channel.toml`, `signoff/crossings.toml` and `signoff/csa.toml`, and the pending list |

Every bench runs through `signoff sim`. Other targets: `make bench
BENCH=peaking CORNER=ss_cold_low` runs one bench at one corner (a crossing
through `signoff/crossings.toml`), `make blocks CORNER=tt` runs the block
benches on the schematic (the front-end one takes about 5 minutes), `make
trim` repeats the test-pulse trim search at tt on the extracted csa and
rewrites `benches/trim.inc`, `make layout` draws the csa into
`build/layout/csa.gds`, and `make layout-png` renders `doc/csa_layout.png`
from it.

The project needs these tools, which the machine provides: ngspice 45,
xschem, Magic, netgen, KLayout, Tcl 8.6, the sky130A kit in `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff run CONFIG` ends with
one verdict line, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that every failure is listed in `signoff/pending`, which CI prints.

## 3 Ports

The channel's ports are listed in the following table. Digital inputs are
1.8 V CMOS levels.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in | analog in | sensor, DC-coupled, electrons in |
| out | analog out | shaped pulse, positive-going, into a 2 pF charge receiver |
| iref | analog in | 10 uA reference current sunk into the chip |
| c0 to c3 | digital in | peaking-time code, changed only while rst is high |
| rst | digital in | CSA reset, active high. Five full-scale steps fit when rst is asserted again within 215 us of its fall, with the sensor's 10 pA. After a longer wait the fifth step can fall more than 5 % short at ff_hot_low. |
| tp | digital in | test pulse, a falling edge injects electrons |
| vtph, vtpl | analog in | test-pulse levels, step set by the trim in `benches/trim.inc` |

## 4 Repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: csa, csa_return, reset_ctrl, tp_switch, gm_cell, cap_bank, cr_trim, gain_stage, out_follower, bias |
| `spice/` | hand-written levels above the cells: `shaper.sp`, `channel.sp` |
| `layout/` | `csa.tcl`, the Magic script that draws the csa, and `csa_png.py`, which renders it |
| `benches/` | ngspice decks run by signoff, `benches.toml` (the cells and benches of both channel configurations), `trim.inc`, and `blocks/` for block benches |
| `scripts/` | Tcl: measurements (`measure.tcl`, `post.tcl`) and the trim search (`trim.tcl`, a command bench) |
| `tests/` | Tcl tests of the measurements, and planted faults in `faults/` |
| `signoff/` | `channel.toml`, `crossings.toml`, `csa.toml`, the locked limits and `pending` |
| `doc/` | design review, design notes and the layout picture |
