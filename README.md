# hipeakshaper

hipeakshaper is one analog channel of an energy-resolving X-ray spectroscopy
readout ASIC in SKY130. A charge-sensitive amplifier (CSA) integrates the
charge of one photon from a 0.3 pF pixel on a 10 fF feedback capacitor, a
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
and 20 us after it at code 15, where the 10 pA leakage's baseline shift
has built up at the slowest corner. The code may change only while rst is
high.

## 1 Results

The figures below come from one run of `make signoff` on this revision, in
ngspice 45 with the kit's models. Every block is simulated from its
schematic (xschem netlists of the leaf cells and the SPICE levels above
them) except `csa`, which every bench simulates from its drawn layout,
extracted with its wiring capacitance. The channel's corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -20 C, res and cap high) and ff_hot (ff, 1.98 V,
85 C, res and cap low). The crossings of the specification's ranges are
ss_cold_low (ss, 1.62 V, -20 C, low passives), ff_hot_low (ff, 1.62 V, 85 C,
low passives) and ff_hot_high (ff, 1.98 V, 85 C, high passives). Rows with
mismatch give their five samples as a range.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_low | ff_hot_low | ff_hot_high | Status |
|---|---|---|---|---|---|---|---|---|
| Peaking time, code 1 (us) | 0.375 to 0.625 | 0.476 | 0.560 | 0.406 | 0.366 | 0.404 | 0.625002 | missed at ss_cold_low and ff_hot_high |
| Peaking time, code 15 (us) | 5.625 to 9.375 | 7.21 | 8.64 | 5.89 | 5.35 | 5.87 | 9.56 | missed at ss_cold_low and ff_hot_high |
| Gain at 1 us (mV/fC) | 200 to 300 | 251.8 | 214.9 | 275.4 | 289.0 | 268.9 | 201.7 | met |
| Gain, five samples at tt (mV/fC) | 200 to 300 | 249.7 to 252.3 | | | | | | met |
| ENC at 1 us, .noise estimate (e- rms) | at most 200 | 114.7 | 102.7 | 128.7 | 104.6 | 129.2 | 124.7 | met |
| Integral nonlinearity, 0 to 9000 e- (% FS) | under 1 | 0.07 | 0.22 | 0.65 | 0.20 | 0.29 | 0.63 | met |
| INL, five samples at ss_cold_low (% FS) | under 1 | | | | 0.11 to 0.44 | | | met |
| Fifth of five stacked steps (%) | within 5 | -0.30 | -0.23 | -0.40 | -0.91 | -0.98 | -0.07 | met |
| Test pulse against 9000 e-, typical trim (%) | 5 at tt, 10 elsewhere | -0.03 | +2.50 | -3.98 | -5.70 | -4.93 | +4.75 | met |
| Test pulse, five samples (%) | within 10 | | +2.40 to +2.66 | -4.01 to -3.89 | | | | met |
| Power, including iref (mW) | at most 1.2 at tt | 0.800 | 0.703 | 0.897 | 0.704 | 0.732 | 0.897 | met |
| Main function, misses | 0 | 0 | 0 | 0 | 5 | 0 | 2 | missed at ss_cold_low and ff_hot_high, all peaking |
| Main function, five samples (misses) | 0 | 0 in each | 0 in each | 0 in each | | | | met |
| CSA loop margin, reset open (deg) | at least 60 | 77.3 | 76.9 | 80.7 | 80.9 | 81.1 | 76.5 | met |
| CSA loop margin, reset on (deg) | at least 45 | 87.4 | 64.0 | 89.7 | 61.8 | 82.3 | 92.2 | met |
| Shaper loops, worst margin (deg) | at least 60 | 65.8 | 65.8 | 66.7 | 65.3 | 66.9 | 67.3 | met |
| Bias start-up from a supply ramp (us) | at most 20 | 8.63 | 10.07 | 7.83 | 9.16 | 9.18 | 8.64 | met |
| Reset switch current into in (pA) | at most 1 | 0.003 | 0.002 | 0.440 | 0.002 | 0.488 | 0.519 | met |
| Reset switch current, five samples (pA) | at most 1 | | 0.002 | 0.38 to 0.47 | | | | met |
| csa alone, fifth of five steps (%) | within 5 | -0.08 | -0.32 | -0.06 | -0.70 | -0.37 | | met |

Every figure in the table is from the drawn and extracted csa with the
other blocks on their schematics; the last row is the drawn amplifier on
its own. The power row is judged at tt only; its figures at the other
corners come from `signoff sim` of the power bench at each corner on the
same revision, because the channel keeps 0.9 mW as its own budget for a
later noise revision. The last row is the drawn amplifier's own
configuration, `signoff/csa.toml`, which also holds the layout to zero DRC
errors in Magic and KLayout and to an LVS match; it ends `SIGNOFF PASS`.
The amplifier occupies 3358 um2 (45.3 x 74.2 um). The rows of the
project's own are the reset switch's current, the gain and main function
at every corner, and the mismatch samples at ss_cold, ff_hot and
ss_cold_low.

The gain's lowest figure (201.7 mV/fC at ff_hot_high) and the highest
pulse of the channel bench (296 mV/fC at code 15, ss_cold_low) are each
about 1 % inside the window: the charge gain spans about 1.47 over the six
corners, most of it from the 3 x 3 um MIM units of Cf (design notes,
section 11.2).

The stretch rows are printed by the same run and gate nothing. ENC of
130 e- is met at every corner (129.2 e- at ff_hot_low). Peaking within
15 % is missed at code 1 at ff_hot, ff_hot_low and both ends of the
crossings, and at code 15 at ss_cold, ff_hot and the crossings.

The channel ends `SIGNOFF OPEN` and so do the crossings. What is not met
is listed in `signoff/pending` with its reason: at the crossings the
peaking time at code 1 and at code 15 and, through them, the main
function. The peaking time at code 15 is out of reach by the passive
corners alone, and each of the two peaking rows has three attempts in
`doc/design_notes.rst`. The model's agreement, the sequencer's rows and
the datasheet are not built yet.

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
| rst | digital in | CSA reset, active high |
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
