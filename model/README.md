# Real-number model

The model is a sampled version of the filter: three equal biquads in cascade. Each is
the two-integrator loop of the circuit, with the transconductances over the node
capacitance as rates,

    dv1/dt = G1 f(u) - G3 g(v2) - G4 g(v1) - g1 v1
    dv2/dt = G2 g(v1) - g2 v2

where f(x) = x + a3 x^3 is the input cell and g(x) = x + a3_loop x^3 every loop cell.
Its small-signal response is

H(s) = A (s + wz) / (s^2 + (w0/Q) s + w0^2), with A = gain w0^2 / (Q sqrt(w0^2 + wz^2)),

so that |H(j w0)| = |gain|, and the rates follow from it: G1 = A, g2 = wz (the zero
below the band), G4 + g1 = w0/Q - wz and G2 = G3 = sqrt(w0^2 - (w0/Q - wz) wz). G4 takes
g4_ratio times |G1|, its unit count against G1's, and g1 is the rest of the damping.

The cubic of the input cell compresses the gain, while the same cubic on G4 lowers the
damping and expands it, so one biquad can keep its gain at a large drive and still make
strong in-band products. Both are needed: an input cubic alone, fitted to compression,
missed the in-band products by 15 to 36 dB.

Each stage is integrated by the trapezoidal rule at a fixed step (`STEP_S`, 1 ns by
default) with its step pre-warped at w0, which makes the linear part exactly the
bilinear transform with the centre on w0. The cubic terms are solved by fixed-point
iteration at each step. The stages run in order within one step, so the cascade adds
no delay between them.

The figures come from a parameter file fitted to the transistor design at one code.
At another code d, every rate is scaled by (cfix + code)/(cfix + d), so w0 and wz
scale and Q and the gain are kept. This is an approximation, because the real Q and gain move a little with the
array.

## Pins

| Pin | Type | Description |
|---|---|---|
| inp, inn | real input | differential input, only inp - inn is used |
| outp, outn | real output | vcm + y/2 and vcm - y/2 |
| pd | logic input | power-down, active high |
| d | logic [3:0] input | tuning code, a larger code is a lower frequency |

There are no supply or IREF pins. Inputs are sampled at every multiple of `STEP_S`, so a
driver should change them between steps. While pd is high the outputs sit at vcm and
every stage state is zero, so a release starts from rest. The model's wake-up is
therefore the filter envelope alone, and the bias settling of the transistors is not
modelled. An unknown pd or code also holds the model at rest.

## Parameter file

The file is named by the `PARAMS` parameter or by `+params=FILE`, which wins, and is
read once at time zero. It holds one `key value` pair a line, `#` starts a comment and
keys may come in any order. Every key is required exactly once.

| Key | Meaning | Allowed |
|---|---|---|
| corner | corner of the fit, informational | a word |
| code | code of the fit | 0 to 15 |
| cfix | fixed capacitance of an integrator node, in array LSB | > 0 |
| f0_hz | centre frequency of one stage | > 0, code 0 below Nyquist |
| q | quality factor of one stage | > 0 |
| gain | signed gain of one stage at f0 | any |
| fz_hz | transmission zero | >= 0 |
| a3 | cubic coefficient of the input cell, 1/V^2 | any |
| vcm | output common mode, V | any |
| a3_loop | cubic coefficient of the loop cells, 1/V^2 | any |
| g4_ratio | G4 over G1, from their unit counts | >= 0 |

A missing file, a missing, unknown or repeated key, an unparsable value or a value out
of range stops the run with `$fatal`, naming the file and the key.

## Bench

`ashen_tb.sv` drives the model from plusargs and writes one text file (`+out=FILE`).
`+code=N` overrides the code of the file, and `+stages=1` writes the output of the first
stage alone, which the model bench uses to fit the cubics to one biquad.

| Mode | Plusargs | Lines written |
|---|---|---|
| `+mode=sweep` (default) | `+fstart=HZ +fstop=HZ +ppd=N`, `+amp=V` (1e-3) | `freq_hz gain_db phase_deg` |
| `+mode=tones` | `+f1 +a1`, `+f2 +a2` (optional), `+tsettle=S +tmeas=S` | `name freq_hz amplitude_v phase_deg` |
| `+pdtest` | `+f1 +a1` (f0 and 0.1 V), `+fresh` | `busy`, `pd` and `run` lines with `n outp outn` |

The sweep waits 25 time constants of the slowest pole at each frequency, then
correlates the output with a sine and a cosine. Each frequency is moved by less than
0.1 % so that the window holds a whole number of periods, which makes the correlation
exact, and the frequency written is the one that was run. The tones mode fits a sine
and a cosine at f1, f2, 3 f1, 2 f1 - f2 and 2 f2 - f1 by least squares, and skips
frequencies at or below zero, above Nyquist or repeated. The phase is that of the
sine at each frequency, so a tone in phase with its input reads 0. It is exact for tones
that fill `tmeas` with whole periods.

## Builds and tests

From the checkout:

```
iverilog -g2012 -o build/model/ashen_tb.vvp model/ashen_tb.sv model/ashen.sv model/ashen_biquad.sv
vvp -n build/model/ashen_tb.vvp +params=tests/cases/model_code.params +out=build/model/sweep.txt +fstart=1e6 +fstop=1e8 +ppd=100

verilator --lint-only -Wall --top-module ashen_tb model/ashen_tb.sv model/ashen.sv model/ashen_biquad.sv
verilator --binary --timing -Wall -j 1 --top-module ashen_tb --Mdir build/verilator -o ashen_tb \
  model/ashen_tb.sv model/ashen.sv model/ashen_biquad.sv
build/verilator/ashen_tb +params=tests/cases/model_code.params +out=build/model/sweep.txt +fstart=1e6 +fstop=1e8 +ppd=100

tclsh tests/model.tcl
```

The 1 to 100 MHz sweep at 100 points a decade takes about 4 to 6 s in Icarus and 0.2 s
in the Verilator build. Icarus and Verilator agree within rounding,
and neither build needs a lint waiver.

`tests/model.tcl` builds the bench in Icarus and runs these cases:

| Case | Check |
|---|---|
| model_known, model_inverted | sweep fit gives f0 within 0.01 %, Q and abs(gain) within 0.1 %, a bandpass shape within 1e-4 and the phase at f0 of the sign of the gain |
| model_code | f0 at codes 0 and 15 and their ratio follow cfix |
| model_tones_linear | a3 = 0 gives hd3 below -120 dBc |
| model_tones_cubic | hd3, im3_low and im3_high within 0.1 dB of the first-order cubic through the three stages |
| model_tones_loop | one stage with a loop cubic alone: the fundamental at f0 within 0.05 dB and 0.3 degrees of the cells' describing function, and moved by it by more than 1.5 degrees |
| model_cubic_fit | the model bench's three-drive fit, with the model's own first stage at 20, 40 and 70 mV peak as the biquad, gives back a3 and a3_loop within 0.1 % |
| model_pd | outputs at vcm in power-down, and the samples after release equal a run from time zero |
| model_missing_file, model_missing_key, model_unknown_key, model_garbled_value, model_nonphysical | the run stops with a non-zero status and names the file and the key |

The sweep fit takes the cube root of the cascade response, unwarps each frequency to
W = k tan(w T/2), where the discrete response equals the analog one exactly, and removes
the zero by dividing by (jW + wz)/(jW). What is left
is a plain bandpass whose |1/G|^2 is linear in 1, W^2 and 1/W^2, so f0, Q and the gain
come out of a linear least-squares fit without any approximation.
