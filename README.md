# bierate

bierate is a receiver lane IP for the IHP SG13G2 process. It takes 5.4, 2.7 or 1.62 Gb/s NRZ from a
pair of pads to a 40-bit word. The data path is HBT current-mode logic at 2.5 V, and bias, charge
pumps, the deserializer and the word clocks are 1.2 V CMOS. One four-stage differential HBT ring
covers all three rates at half rate, because each delay cell switches one of three rppd loads onto its
output nodes. A half-rate linear (Hogge) detector retimes the data and steers the phase loop.
SystemVerilog control logic trains the lane, and a C++ lane model carries the jitter and lock figures.

## Results

Every figure here comes from one whole CI run (`.ci/run` on a clean clone of commit dc6b694), whose
circuits, layout, benches and model are this revision's. The ring (`vco_ring`) is drawn, and every
bench simulates its extracted netlist. The other blocks are schematics with the kit's models, junction
areas and estimated wire loads. The lane figures come from the transistor lane in ngspice, one run a
corner. A run counts 127 PRBS7 bits at 5.4 Gb/s after 32 bits of settling, which proves no low error rate.

| Lane at 5.4 Gb/s (extracted ring, other blocks schematic) | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Wrong bits of counted bits | 0 of 127 | 0 of 127 | 0 of 127 | 0 of 127 | 0 of at least 127 |
| Eye width at the detector input (UI) | 0.732 | 0.708 | 0.696 | 0.729 | at least 0.6 |
| Eye height (mVppd) | 491 | 444 | 493 | 522 | at least 60 |
| Sampling margin (mV) | 245 | 200 | 246 | 261 | no row |
| Clock edge to nearest data crossing, least (UI) | 0.26 | 0.19 | 0.25 | 0.25 | no row |
| Half-rate clock duty (%) | 49.66 | 49.82 | 49.68 | 49.55 | 47 to 53 |
| Energy (pJ/bit) | 14.8 | 12.3 | 12.4 | 17.9 | at most 20 at tt (stretch) |

The block figures come from the block benches of the same run. The ring rows are after extraction, and
the other rows are schematics.

| Block figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Ring margin at 0.81 / 1.35 / 2.7 GHz (%), extracted | 34.7 / 34.3 / 29.8 | 19.0 / 18.1 / 18.7 | 34.3 / 33.5 / 34.7 | 23.2 / 23.3 / 18.9 | at least 10 |
| Ring gain at the presets, 0.81 / 1.35 / 2.7 GHz (GHz/V), extracted | 2.47 / 3.68 / 5.48 | 2.10 / 2.81 / 3.82 | 3.05 / 4.15 / 6.10 | 3.61 / 4.59 / 5.14 | no row |
| Detector and pump offset at VCTL 0.35 / 0.85 V (ps) | +0.8 / +0.8 | +2.2 / +2.3 | +0.8 / +0.8 | -0.9 / -0.9 | within 10 |
| Divide ratios at 1.62 / 2.7 / 5.4 Gb/s | 6 / 10 / 20 | 6 / 10 / 20 | 6 / 10 / 20 | 6 / 10 / 20 | 6 / 10 / 20 |
| Termination (ohm) | 50.1 | 54.6 | 54.4 | 45.9 | 42.5 to 57.5 |
| Pad and ESD capacitance (fF) | 209 | 227 | 223 | 191 | at least 200 at tt |
| Channel loss at 2.7 GHz (dB) | 14.00 | | | | 13.5 to 14.5 |

The jitter and lock figures come from the C++ lane model of the same run (bench `blocks`), fed by the
block simulations of each corner, with the extracted ring. The tolerance is an estimate at an error rate
of 1e-9, assuming 0.02 UI rms random jitter, 10 ps of detector offset and 3% of duty error in their worst signs.

| Lane model | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| Jitter transfer at 5.4 / 2.7 / 1.62 Gb/s (MHz) | 10.65 / 10.11 / 5.24 | 7.75 / 8.09 / 4.61 | 9.34 / 9.28 / 4.96 | 9.81 / 9.79 / 6.03 | 7 to 13, 7 to 13, 3.78 to 7.02 |
| Tolerance at 20 MHz, 5.4 Gb/s (UIpp) | 0.28 | 0.26 | 0.26 | 0.28 | at least 0.2 |
| Tolerance at 100 MHz, 5.4 Gb/s (UIpp) | 0.324 | 0.295 | 0.294 | 0.308 | at least 0.2 (0.3 stretch) |
| Lock from reset, every rate (us) | 43.7 | 43.7 | 43.7 | 43.7 | at most 60 |

The model and the transistor lane agree within 4% on eye width and within 5% on sampling margin at every
corner, against a limit of 20%. The jitter transfer rows are met at every corner with one pump code a band
(4, 7 and 4 at 5.4, 2.7 and 1.62 Gb/s). The stretch tolerance of 0.3 UIpp at 100 MHz is missed at ss_hot
and ss_cold. The clock duty with mismatch is still open. Its ten samples give 46.19 to 50.90%, and
sample 6 lies below the 47% limit. `signoff/pending` lists every row that is not met, with its figure and
reason. The datasheet (`doc/datasheet.rst`) has the tables in full, and the design notes are in `doc/notes/`.

The drawn ring has its own sign-off configuration, `signoff/ring.toml`, which runs the kit's DRC, LVS
and a capacitance extraction and simulates the extracted ring with its bias in the bench `ring_alone`.
The block is 15 018 um2 and carries 677.7 fF of extracted wiring. Its smallest tuning margin is 29.8,
18.1, 33.5 and 18.8% at tt, ss_hot, ss_cold and ff_cold (limit 10%), and the configuration ends with
`SIGNOFF PASS`.

The IBIS file, the IBIS-AMI library and the logic's OpenROAD flow are not built yet.

## Signal path

```
PADP/PADN -> rx_pad -> ctle -> ctle -> pd_hogge -> demux_cml x2 -> cml2cmos x4 -> des_1to5 x4 -> DES[19:0] -> rx_logic -> WORD[39:0]
                                          |  ^ CK                ^ CK2Q, CK2I       ^ CK2 (CMOS), WCLK
                                       X,Y v  |                   |
                                     cp_hogge -> loop_filter -> vco_bias -> vco_ring -> clk_buf -> div_cml2 -> cml2cmos -> div_cmos
                                                                                         ^   v
                                                                                          dcc
REFCLK -> pfd -> cp_pfd ------------------^           bias_gen and band_drv feed the CML blocks      DIVCLK, WCLK, RCLK <-'
```

The duty-cycle corrector `dcc` senses the half-rate clock at `clk_buf`'s output and draws a correction
current from `clk_buf`'s first stage, which holds the clock's duty against the HBT mismatch of the ring
and the buffer.

## Quick start

You need the machine's own tools: ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Verilator, Icarus
Verilog, g++, and `signoff`, the project's sign-off command. The ring's layout script needs a Python with
KLayout's module and the kit's KLayout PCells. `make` takes that Python from `$PYTHON_EXE` (by default
`/opt/eda/bin/python`), and `.ci/run` checks both before it builds. Only a last line of `SIGNOFF PASS` from
`signoff` means signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`.

Run the lane at the typical corner, which prints the error count and the eye:

```
python3 -m pip install -r requirements.txt && make && make lane CORNER=tt
```

Run the tests:

```
python3 -m pip install -r requirements.txt && make test
```

`make signoff` runs every bench of `signoff/bierate.toml` at every corner, and `signoff run
signoff/ring.toml` checks the drawn ring. CI runs both. `make crossed` runs each block's shortest
bench at the crossed corners of `corners/crossed.toml`, outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `layout/` | the ring's KLayout script and its plotting script |
| `benches/` | ngspice testbenches, the lane and blocks script and its measurement library (`lanelib`) |
| `channel/` | the channel model and its generator |
| `model/` | the C++ lane model, its command line and unit tests |
| `rtl/` | the control logic in SystemVerilog |
| `tb/` | the logic's Verilator bench around the model, its lock runner and its Icarus reset test |
| `signoff/` | the sign-off configurations of the lane and the ring, the copies of the locked limits and the list of open items |
| `corners/` | the crossed-corner configuration for `make crossed` |
| `tests/` | tests of the measurement code, the channel and the model, and the planted faults |
| `doc/` | datasheet, design review, design notes and plots |

## Packages

The tests and scripts use numpy, scipy, matplotlib and pytest from PyPI, pinned in `requirements.txt`.
