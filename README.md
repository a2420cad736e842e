# ASHEN

ASHEN is a sixth-order Gm-C bandpass channel filter macro centred on 15 MHz for the
low-IF receiver of a duty-cycled radio, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to
85 C). Three equal two-integrator-loop biquads are built from one low-voltage
transconductor cell, biased by a replica half-cell whose loop sets the load gate
voltage Vp so that an input at VDD/2 gives an output at VDD/2. The cell's gm follows
size, supply and process, so the centre frequency is trimmed by a 4-bit binary MIM
array at each integrator node. In power-down the cells are cut off by headers and
footers while Vp and every integrator node are held near their operating points, so
the filter is back within about 0.2 us of release. One biquad with its two arrays
and hold switches is drawn in Magic, and the filter is signed off with that
biquad extracted and placed three times, both on Magic's extraction (the sign-off
view) and on the same netlist without the met4-over-met3 capacitance that Magic
counts inside the MIMs (the silicon view). A real-number SystemVerilog model of the
cascade, with a cubic on its input and loop cells, is fitted to the extracted biquad
at each corner and compared with the filter in sign-off, including its in-band
intermodulation and desensitisation. An automatic tuner is built in but does not
work in this release (datasheet, Automatic tuning), so AUTO is held low. The
datasheet is doc/datasheet.rst.

The technique is that of "A CMOS 15 MHz, 2.6 mW, sixth-order bandpass Gm-C filter"
(Yoo, Jung and Kim, Journal of the Korean Institute of Electronics Engineers, 1997,
in Korean; title given in translation), Sections II and III.

```
            IREF  PD  D[3:0]
              |    |     |
        +-----v----v--+  |  Vp, VPARK, PDI, PDBI
        | replica bias|--+-----------------+-------------------+
        +-------------+  |                 |                   |
 INP  +------------+  +--v---------+  +----v-------+
 INN->| biquad 1   |->| biquad 2   |->| biquad 3   |-> OUTP, OUTN (0.5 pF each)
      | G1 G2 G3 G4|  |            |  |            |
      | 2 arrays   |  |            |  |            |
      | hold sw.   |  |            |  |            |
      +------------+  +------------+  +------------+
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V nominal |
| INP, INN | input | differential input, common mode VDD/2 |
| OUTP, OUTN | output | differential bandpass output, common mode VDD/2, up to 0.5 pF a side |
| IREF | input | 10 uA reference current sunk into the macro |
| PD | input | power-down, active high |
| D0 to D3 | input | tuning code while AUTO is low, D3 is the MSB, a larger code is more capacitance |
| TCLK | input | tuner reference clock, 32 MHz |
| TUNE | input | a rising edge asks for a search while AUTO is high |
| AUTO | input | high: the tuner's kept code drives the arrays; low: D0 to D3 do; hold low in this release |
| RSTN | input | active-low reset of the tuner and its kept code |
| DONE | output | high once a search has completed, low from reset and while one is asked for or runs |
| FAIL | output | high when the last search found no oscillation or a target beyond the codes |
| Q0 to Q3 | output | the code on the arrays |

The subcircuit is `ashen VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3 TCLK TUNE AUTO
RSTN DONE FAIL Q0 Q1 Q2 Q3`. With AUTO low the macro is the specified filter.

## Results

The figures come from the CI run (`.ci/run` in a fresh clone with an empty HOME) on
commit e8a9389: `signoff run signoff/ashen.toml` on the sign-off view (the drawn
biquad extracted, capacitance only, and placed three times, the replica bias, the
tuner's cells and the always-on leaf from their schematics, the logic in its reset
view), which ended in SIGNOFF OPEN with only the rows of signoff/pending open, and
`signoff run signoff/ashen_silicon.toml` on the silicon view, which ended in SIGNOFF
PASS. signoff's own table calls these "on the schematic", because the replica bias
has no layout. The worst corner is named. The benches drive the filter through
1 kOhm a side and load each output with 0.5 pF, with AUTO low and TCLK quiet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Centre frequency at the best code, sign-off view | 13.5 to 16.5 MHz | 14.47 to 15.28 MHz | tt, ff_hot |
| Centre frequency at the best code, silicon view (own row) | 14.1 to 15.9 MHz | 14.74 to 15.45 MHz | ff_cold |
| Attenuation of 1 MHz | at least 40 dB | 72.24 dB | ff_hot |
| Input-referred noise, 10 to 20 MHz | at most 300 uV rms (stretch 200) | 222.6 uV rms | ss_hot |
| HD3, 100 mVpp at 15 MHz | at most -40 dBc | -55.21 dBc | ss_cold |
| Supply power, enabled | at most 3 mW | 2.51 mW | tt |
| Power-down current, TCLK running at the end | at most 2 uA (stretch 0.5) | 0.256 uA | ff_cold |
| Wake-up after 1 ms of power-down at 85 C | at most 2 us | 0.200 us | ss_hot |
| Selectivity of a 1 MHz plus 15 MHz two-tone transient | at least 40 dB | 71.86 dB | ff_hot |
| Whole filter at tt, two-tone selectivity | at least 40 dB | 72.73 dB | tt |
| Replica loop phase margin | at least 45 deg | 63.96 deg | ff_hot |
| Common-mode return ratio of the biquad loop | at most 0.5 | 0.308 | ff_hot |
| Start-up after a 100 ns supply ramp | at most 10 us | 1.00 us | ss_hot |
| Output common mode minus VDD/2, 20 mismatch samples, 3 sigma | reported | -23.1 mV | tt |
| Model against transistors, centre gain | at most 0.5 dB | 0.339 dB | ss_cold |
| Model against transistors, centre frequency | at most 3% | 1.331% | ss_cold |
| In-band IM3, two 50 mVpp tones at 14.5 and 15.5 MHz (own row) | at most -30 dBc | -25.86 dBc, open | ss_cold |
| Desensitisation by a 300 mVpp blocker at 1 MHz (own row) | at most 1 dB | 3.74 dB, open | ss_cold |
| Out-of-band IIP3, 27 and 39 MHz blockers (own row) | reported | -7.57 dBV | ss_cold |
| Drive of each linearity tone at the source against its definition (six own rows) | 0.98 to 1.02 | 0.99875 to 1.0000 | tt |
| Model against transistors, in-band IM3 (own row) | at most 3 dB | 0.53 dB | ss_cold |
| Model against transistors, desensitisation (own row) | reported | 0.17 dB | ss_cold |
| Tuner logic testbench, failed cases (own row) | 0 | 0 | no corners |
| Tuner logic, TUNE to the end of STORE at 32 MHz (own row) | at most 60 us | 55.99 us | tt table |
| Load of the idle tuner on a filter node (signoff/ashen_tuning.toml) | at most 2% | 5.26%, open | ss_hot |
| Idle comparator output (signoff/ashen_tuning.toml) | -50 to 50 mV | 0.00007 mV | ff_hot |
| Biquad centre frequency at its own best code (signoff/ashen_biquad.toml) | 13.5 to 16.5 MHz | 14.55 to 14.83 MHz | tt, ff_cold |

The noise stretch row (200 uV rms) is missed at ss_hot and gates nothing. The noise
figure is the trapezoidal integral of the input-referred spectrum from 10 to
20 MHz, because ngspice's own integral reads NaN with the idle tuner in the macro.
The planted faults were caught in the same run, and the drawn biquad is clean in the
DRC of KLayout and Magic, matches LVS, and its layout fault was caught in `signoff
run signoff/ashen_biquad.toml`, which passed. It is 498.2 um wide and 167.2 um high
(0.083 mm2).

Three rows of our own stay open in `signoff/pending`, each with three attempts in
doc/design_notes.rst. At ss_cold, where the cells run about 4 uA a branch, two
50 mVpp in-band tones make third-order products of -25.86 dBc against -30 dBc, and a
300 mVpp blocker at 1 MHz costs 3.74 dB against 1 dB. The idle tuner's input
switches (3/0.15 nfet_01v8_lvt a side, in series with the G1 gates of biquad 1) add
up to 5.26% to the capacitance at the pins against our figure of 2%; a thin-oxide
switch at VCM and 1.62 V cannot meet that figure and the noise budget together, and
the locked noise and model rows set its size. The array's range cannot cover 15 MHz
with 3% to spare at both ends while its first step stays under 16%; the best code is
within 3.4% of 15 MHz at every corner on both views.

The automatic tuner does not work in this release, so AUTO is held low: with the
synthesised logic on transistors a search cannot set a trial bit, and under device
mismatch the relay oscillation does not start (datasheet, Automatic tuning). Its
rows in CI are those of the idle tuner and the logic's RTL: signoff/ashen_tuning.toml
holds the idle comparator's output low (idle_cmp, met) and the tuner's load (open,
above), and the logic's testbench (tuner_logic, 28 cases, none failing) runs in
signoff/ashen.toml. The search rows, the logic's reset test and flow, the always-on
leaf's row and the relay oscillation under mismatch stand in signoff/pending.

The CI run on commit d9100ea, whose circuits are those of commit e8a9389, gave the
same figure for every row above and exited 0 after 15.1 minutes on 8 cores with no
other runs on the machine. Its longest run, power-down at ff_cold with the
synthesised logic on transistors, took 7.2 minutes of one core. The time table is in
the design notes (Run time of the sign-off).

## Use

On a fresh machine, from the checkout:

```
make response   # netlists the design, then prints trim_code, fc_mhz, centre_gain_db and atten_1mhz_db at tt
make layout     # draws one biquad in Magic into build/layout/ashen_biquad.gds
make check      # the tests of the measurement code, the fit and the model, then signoff run on each configuration
```

`make check` is what `.ci/run` calls after installing its packages. It needs
ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog, Verilator, yosys, tclsh and the
sky130A kit under
`$PDK_ROOT` (default `/opt/pdk`), and it needs `signoff`, the sign-off command
installed on the project's machines. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means every failure is on the pending
list in `signoff/pending`, which CI prints. While designing, one bench runs at one
corner with `signoff sim signoff/ashen.toml BENCH --corner tt`.

Five targets run outside CI, and their results are recorded in doc/: `make
crossings` (each block's shortest bench at six crossing corners, the response on the
silicon view at the same corners, fc against supply and temperature, stage mismatch,
a 1 ms supply ramp, the input common-mode range and a wake-up with IREF gated by PD),
`make tuning-records` (the relay oscillation against fc and a search from reset, each
at the five corners and six crossings on the sign-off view, which is where the search
rows are judged, then searches on the schematic view with an in-band tone and with PD
in the middle, and the logic's power on transistors), `make records` (the model's
compression and two-tone records with transistor spot checks), `make linearity` (in-band IM3 against tone level and desensitisation against
blocker level at tt and ss_cold, in doc/linearity_records.rst) and `make plots` (the
layout picture and the datasheet plots). `make records` and `make plots` also need
gnuplot 6 (Debian package gnuplot-nox).

## Configurations

| File | What it signs off |
|---|---|
| `signoff/ashen.toml` | the filter at five corners with the drawn biquad extracted and placed three times; includes the locked limits through `benches/ashen_schematic.toml` |
| `signoff/ashen_silicon.toml` | the response of the filter at five corners on the silicon view of the drawn biquad (Magic's extraction less the met4-over-met3 coupling inside the MIMs, made by `layout/silicon_view.tcl`), with its own fc rows |
| `signoff/ashen_biquad.toml` | one drawn biquad: DRC in KLayout and Magic, LVS, extraction, and its own centre-frequency row at tt, ss_hot and ff_cold |
| `signoff/ashen_tuning.toml` | the idle tuner at five corners on the schematic view: its load on the filter nodes and the idle comparator's output |
| `benches/ashen_schematic.toml` | the same benches and rows with every block from its schematic and wire-load estimates (the schematic column) |
| `benches/crossings.toml`, `benches/crossings_silicon.toml` | the six crossing corners on both views, the input common-mode bench and the wake-up with IREF gated, used by `make crossings` |
| `benches/records.toml`, `benches/plots.toml` | the transistor spot checks of `make records` and the plot decks of `make plots` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: transconductor, capacitor array, hold switches, replica bias, and the tuner's input switches, comparator, injection cell and always-on leaf (the last typed out by `xschem/ashen_tuner_keep.tcl`) |
| `rtl/` | the tuner's logic in SystemVerilog, its self-checking testbench and the yosys script that maps it to sky130_fd_sc_hd |
| `spice/` | the biquad and the top level, as SPICE above the leaves |
| `layout/` | Magic Tcl of the drawn biquad (one script a cell, shared drawing helpers and a batch driver), the LVS netlist writer, the silicon-view script and the KLayout picture script |
| `benches/` | one ngspice deck a bench, and the model bench `model.tcl`; `benches/include/` holds the shared fixture, trim search, operating-point check, measurements and the biquad fit |
| `model/` | the real-number SystemVerilog model (one biquad, the cascade and its testbench) and the records script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the fit, the model, the silicon view and the make targets (`tests/run.tcl`, `tests/fit.tcl`, `tests/model.tcl`, `tests/silicon_view.tcl`, `tests/make_targets.tcl`, inputs in `tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | the datasheet, the model and linearity records, design notes, the design review table, the plots and their scripts (`doc/plots/`) |
| `.ci/run` | the CI entry point |

Generated files (netlists, layout, simulation runs, reports) go to `build/`, which
is never committed. The committed pictures in doc/ are made by `make plots` and
`make records`, and doc/model_records.rst by `make records`.
