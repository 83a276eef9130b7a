# pontia

pontia is an optical receive front end on IHP SG13G2 for the visible-light downlink port of a
microcontroller. It turns the current of one photodiode into a differential voltage, with four gain
settings about 7 dB apart chosen by two pins. The input stage is a cross-coupled modified regulated
cascode. MN1A takes the photocurrent at its source and is driven at its gate by a booster, a PMOS pair on a
mirror load with a level-shift follower. MF copies MN1A's gate onto F, the source of the antiphase device
MN1B, so the stage gives two balanced outputs with no dummy stage and no DC-blocking capacitor. Triode
PMOS segments across its outputs set the gain, and a cross-coupled pair with switched capacitors across
the same outputs moves their pole out at the highest setting.

```
  photodiode           tia_input                        gain_stage         out_buffer x2
  (bench model) +-------------------------------+    +--------------+    +-----------+
  IN ---------->| MN1A common gate on IN        |===>| NMOS pair,   |===>| NMOS      |===> OUTP, OUTN
                | booster: MP2A/MP2B, mirror,   |S2D | rppd loads,  |    | followers |     100 fF each
                | follower to MN1A's gate       |    | PMOS sources |    +-----------+
                | MF copies it onto F, MN1B     |    | with CMFB    |
                | gain segments, peaking pair   |    +--------------+
                +------^----------------^-------+
  dc_servo: senses OUTP, OUTN, returns the mean photocurrent into IN
  GAIN1, GAIN0 -> gain_decoder (kit standard cells) -> segment and peaking switches
  bias: constant-gm beta multiplier with start-up, currents to every block
```

Everything is hand-written SPICE on the kit's sg13_lv MOS and rppd resistors, simulated in ngspice. The
input stage is drawn from the kit's PCells by `layout/tia_input.py` and passes DRC and LVS, and every
bench of the receiver simulates its extracted netlist in place. The other blocks are schematics.

## Results

From the CI run of commit 1ed4092 (`signoff run signoff/pontia.toml` in a fresh clone, five corners:
tt, ss_cold, ss_hot, ff_cold, ff_hot), taken from its `spec/values.csv`. The input stage is simulated
from its extracted layout, every other block from its schematic. signoff's own tables label every row
"schematic", because some cells are.

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Transimpedance at 100 MHz, setting 3 | at least 60 dBOhm | 71.2 | 70.3 (ff_cold) | met |
| -3 dB bandwidth, setting 3 | at least 700 MHz | 900 | 749 (ss_hot) | met |
| -3 dB bandwidth, settings 0 to 2 | at least 700 MHz | 945 to 1714 | 796 (ss_hot, setting 2) | met |
| Peaking, every setting | at most 1.5 dB | 0.48 | 0.93 (ss_cold, setting 0) | met |
| Gain range, setting 3 over setting 0 | at least 18 dB | 20.3 | 19.6 (ss_hot) | met |
| Input-referred noise, 1 to 700 MHz, setting 3 | at most 250 nA | 208 | 227 (ss_hot) | met |
| Compression of 0.5 mA pp at setting 0 | at most 1 dB | 0.15 | 0.59 (ss_cold) | met |
| Power | at most 8 mW at tt | 6.20 | | met |
| Smallest step between adjacent settings | at least 4 dB | 6.40 | 6.02 (ff_hot) | met |
| Largest step between adjacent settings | at most 8 dB | 7.19 | 7.32 (ff_cold) | met |
| Eye of a 1.25 Gb/s PRBS7, 20 uA pp, setting 3 | at least 50 % | 96.3 | | met |
| Balance, amplitude, 20 mismatch samples at tt | at most 1 dB | 0.76 (worst sample) | | met |
| Balance, phase, 20 mismatch samples at tt | at most 10 deg | 3.07 (worst sample) | | met |
| Regulation loop phase margin, dark and 0.25 mA | at least 45 deg | 53.0 | 49.5 (ss_cold) | met |
| CMFB phase margin | at least 45 deg | 88.2 | 86.9 (ff_hot) | met |
| DC servo phase margin, dark and 0.25 mA | at least 45 deg | 64.0 | 56.9 (ff_cold) | met |
| Bias start-up | at most 10 us | 0.69 | 1.52 (ss_cold) | met |
| Decoder bench failures and unknown outputs | 0 | 0, 0 | | met |
| Decoder flow: setup and hold slack, violations | at least 0 ns, 0 | 1.36 ns, 0.17 ns, 0 | | met |
| Bandwidth with 2.5 pF (stretch) | at least 300 MHz | 383 to 644 | 332 (ss_hot, setting 2) | met |
| Model bandwidth against transistors, eye from the model | | | | not built |

The project's own rows on the same run:

| Row | Limit | tt | Worst over corners | Status |
|---|---|---|---|---|
| Booster gain | at least 4 | 12.4 | 10.9 (ff_hot) | met |
| Booster saturation margin | at least 50 mV | 138 | 62.6 (ss_hot) | met |
| Balance with no mismatch, amplitude and phase | at most 1 dB, 10 deg | 0.30, 2.98 | 0.68 (ff_cold), 3.44 (ss_hot) | met |
| Balance, 20 mismatch samples at ss_cold | at most 1 dB | | 1.32 | **missed, pending** |
| Gain step, tone settling with 0.25 mA of light | at most 2 us | 0.1 | 4.2 (ss_cold) | **missed, pending** |
| Gain step, largest output offset | at most 5 mV | 5.08 | 19.3 (ss_cold) | **missed, pending** |
| Servo dark current, and its reserve over 20 samples at ss_cold | at least 2 uA, 10 uA | 8.9 | 4.2 (ff_hot), 18.9 | met |
| Output offset after power-up, nominal and 20 samples at ff_hot and ss_cold | at most 20 mV | 0.09 | 0.24, 5.4 | met |
| Power-up settling | at most 100 us | 29.2 | 33.3 (ss_hot) | met |
| Decoder edges and delay | at most 150 ps, 2000 ps | 63, 524 | 85, 717 (ss) | met |
| Gain stage gain, bandwidths, output common mode, sink margin | | | | met |

The drawn input stage is 74.3 um by 491.0 um (36,491 um2) and passes DRC and LVS (`signoff run
signoff/tia_input.toml` at commit adc68f7, SIGNOFF PASS). The same CI run's power bench gives
6.57 mW with 0.25 mA of mean photocurrent and 6.88 mW with 0.5 mA. `doc/crossings.rst` gives the crossings, where balance misses by 0.03 dB at ss, 1.26 V,
-40 C and the booster's margin is 31.7 mV at ss with bcs passives and 85 C.

The Verilog-A model and the datasheet are not built yet. They and every row above marked pending stand
in `signoff/pending` with their reasons, so the verdict of this run is `SIGNOFF OPEN` once the pending
list of commit adc68f7 is applied.

## Sign-off

The project needs `signoff`, the installed sign-off command, besides ngspice 45, KLayout with the kit's
PCells, Magic, Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and Python 3.11 with NumPy and pytest. We
do not write or wrap its checks. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `.ci/run` | installs pytest and NumPy, checks the tools, then runs the test command, `make test` |
| `make test` | the unit tests, the input stage's GDS, `signoff run signoff/pontia.toml` at every corner and `signoff run signoff/tia_input.toml` (DRC, LVS, extraction, the stage-alone row and the layout fault) |
| `make layout` | writes `build/gds/tia_input.gds` from the script |
| `make typical` | every bench of the receiver at tt, then the table of rows |
| `make crossings` | each block's shortest bench at six corners that CI does not sign off, written to `doc/crossings.rst` |

CI took 30 minutes on 8 cores for commit 4b4c7dc (`.ci/run` in a fresh clone, exit 0, SIGNOFF OPEN for pontia and
SIGNOFF PASS for tia_input). The gain-step bench on
the extracted stage and the mismatch samples take most of it.

## Pins

| Pin | Type | Notes |
|---|---|---|
| IN | analog input | photodiode cathode, with the anode at VSS. The photocurrent leaves IN, which sits near 0.3 V |
| OUTP, OUTN | analog outputs | OUTP minus OUTN rises with light. Each drives 100 fF |
| GAIN1, GAIN0 | digital inputs | 1.2 V CMOS, weak pull-downs select setting 0 when they float |
| VDD, VSS | supply | 1.14 to 1.26 V, -40 to 85 C |

| GAIN1 GAIN0 | Setting | Gain segments closed |
|---|---|---|
| 0 0 | 0 (minimum) | three |
| 0 1 | 1 | two |
| 1 1 | 2 | one |
| 1 0 | 3 (maximum) | none |

## Using pontia in your own deck

`pontia.spice` holds the whole receiver as transistors, every block as its schematic, in one file that
includes nothing else. It sits at the repository root so that one path reaches it from any deck, and it
can be copied elsewhere on its own. It defines the subcircuits `bias`, `gain_decoder`, `tia_input`,
`dc_servo`, `gain_stage`, `out_buffer` and `pontia_rx`, so a deck that includes it must not give these
names to its own. The receiver is `.subckt pontia_rx VDD VSS IN OUTP OUTN GAIN1 GAIN0`, with the pins
of the tables above.

The deck adds the kit's lines itself, here for the typical corner:

```
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include /path/to/pontia/pontia.spice

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
```

ngspice 45 expands `$PDK_ROOT` in these lines. Where the variable is not set it stops with "Cannot read
environmental variable PDK_ROOT", and the kit's folder can be written in its place. The specification's
slow corners pair `mos_ss` with `res_wcs`, and its fast corners `mos_ff` with `res_bcs`. A relative path
in `.include` is taken from the folder of the deck that holds it. The `pre_osdi` lines load the kit's
MOS and resistor models before the circuit is read, and the deck also runs beside the kit's own
`.spiceinit`, which loads them as well.

The input stage in the file is its schematic, not the drawn stage whose extracted netlist gives the
Results above, and no extraction output is kept in the repository.

`examples/receiver_ac.sp` drives the receiver from a 0.5 pF photodiode with 50 Ohm in series, with
100 fF on each output and the gain pins through 100 Ohm at setting 3, and prints the transimpedance at
100 MHz. It needs only ngspice and the kit, runs in under two seconds from any working directory, and
prints the same figure as the `ac` bench at tt on the schematic of every block:

```
$ ngspice -b examples/receiver_ac.sp
...
zt100_dbohm = 71.2359
```

`pontia.spice` is generated from `cells/` by `python3 -m pontia.user_include`, with the command on its
first line, and we run the command again after every change to a cell. A test rebuilds the file and
fails when the committed one differs, and another runs the example and checks that it prints 60 to 80
dBOhm.

## Layout of the repository

| Path | Contents |
|---|---|
| `pontia.spice` | the whole receiver in one file for a user's deck, generated from `cells/` |
| `cells/` | one subcircuit a block, and the top level `pontia_rx.spice` that the benches include |
| `layout/` | the KLayout script that draws the input stage |
| `benches/` | ngspice decks, one for each row, and the shared receiver fixture |
| `examples/` | a deck that runs the receiver in plain ngspice, outside the sign-off |
| `pontia/` | measurements in Python (tone, eye, steps, compression, noise shares, loop gain, operating point) and the generator of `pontia.spice` |
| `tools/` | the crossings configuration and the script that writes the Crossings document |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the two configurations, the locked limits and the pending list |
| `doc/` | design notes, the review tables, the crossings and the layout picture |

`benches/prbs7.inc` is generated by `python3 -m pontia.prbs`, with the command on its first line, and a
test rebuilds it and compares. `doc/tia_input_layout.png` is drawn by `doc/plot_layout.py` from the GDS.
