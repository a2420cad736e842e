# ASHEN

ASHEN is a sixth-order Gm-C bandpass channel filter macro centred on 15 MHz for the
low-IF receiver of a duty-cycled radio, on SKY130 at 1.8 V (1.62 to 1.98 V, -40 to
85 C). Three equal two-integrator-loop biquads are built from one low-voltage
transconductor cell, biased by a replica half-cell whose loop sets the load gate
voltage Vp so that an input at VDD/2 gives an output at VDD/2. The cell's gm follows
size, supply and process, so the centre frequency is trimmed by a 4-bit binary MIM
array at each integrator node. In power-down the cells are cut off by headers and
footers while Vp and every integrator node are held near their operating points, so
the filter is back within about 0.7 us of release.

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
| D0 to D3 | input | tuning code, D3 is the MSB, a larger code is more capacitance |

The subcircuit is `ashen VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3`.

## Results

Every figure below comes from `signoff run signoff/ashen.toml` on commit 5d7adf4,
simulated on the schematic netlists (no block is drawn yet). The worst corner is
named. The benches drive the filter through 1 kOhm a side and load each output with
0.5 pF.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Centre frequency at the best code | 13.5 to 16.5 MHz | 13.78 MHz (code 0) | ss_hot |
| Attenuation of 1 MHz | at least 40 dB | 80.97 dB | ff_hot |
| Input-referred noise, 10 to 20 MHz | at most 300 uV rms (stretch 200) | 180.7 uV rms | ss_hot |
| HD3, 100 mVpp at 15 MHz | at most -40 dBc | -45.44 dBc | ss_cold |
| Supply power, enabled | at most 3 mW | 2.44 mW | tt |
| Power-down current | at most 2 uA (stretch 0.5) | 0.469 uA | ff_hot |
| Wake-up after 1 ms of power-down at 85 C | at most 2 us | 0.65 us | ss_hot |
| Selectivity of a 1 MHz plus 15 MHz two-tone transient | at least 40 dB | 73.45 dB | ss_cold |
| Replica loop phase margin | at least 45 deg | 73.1 deg | ff_hot |
| Common-mode return ratio of the biquad loop | at most 0.5 | 0.124 | ff_hot |
| Start-up after a 10 us supply ramp | at most 10 us | 0 us (settled when the ramp ends) | every corner |
| Output common mode minus VDD/2, 20 mismatch samples, 3 sigma | reported | -16.9 mV | tt |

At tt the trim search picks code 4, fc is 15.73 MHz and the centre gain is
+6.2 dB. The model rows are not measured yet, so sign-off ends in SIGNOFF OPEN (see
signoff/pending).

## Use

On a fresh machine, from the checkout:

```
make response   # netlists the design, then prints trim_code, fc_mhz, centre_gain_db and atten_1mhz_db at tt
make check      # the tests of the measurement code, then signoff run on each configuration
```

`make check` is what `.ci/run` calls after installing its packages. It needs
ngspice, xschem, tclsh and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`),
and it needs `signoff`, the sign-off command installed on the project's machines.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN`
means every failure is on the pending list in `signoff/pending`, which CI prints.
While designing, one bench runs at one corner with
`signoff sim signoff/ashen.toml BENCH --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: transconductor, capacitor array, hold switches, replica bias |
| `spice/` | the biquad and the top level, as SPICE above the leaves |
| `benches/` | one ngspice deck a bench; `benches/include/` holds the shared fixture, trim search, operating-point check and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tests/run.tcl`, inputs in `tests/cases/`) |
| `doc/` | design notes and the design review table |
| `.ci/run` | the CI entry point |

Generated files (netlists, simulation runs, reports) go to `build/`, which is never
committed.
