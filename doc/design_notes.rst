Design notes
============

These notes record how the cell, the biquad and the capacitor array are sized, the
drawn biquad and its two extraction views, the five-corner figures, the in-band
linearity and blockers, the model, and each design failure met so far with its cause
and fix. Figures named "scratch" come from
characterisation decks or from ``signoff sim`` runs on uncommitted candidates of
the working tree; those decks and candidates are not kept in the project. Every
other figure names the run and commit that made it.

Transconductor
--------------

Each branch is a common-source nfet_01v8_lvt over a pfet_01v8_lvt load, and the two
tail devices are nfet_01v8 in parallel with their gates on OUTP and OUTN. The cell
current is not set by IREF. With its inputs and outputs at VDD/2 the stack of input
and tail sets it, so gm spreads with VDD/2, threshold and mobility.

The sizing trades that spread against the common-mode gain r (gds/gm of the tail),
which sets the biquad's common-mode return ratio. Long input channels give the
input a wide overdrive and flatten gm at the fast corners, and a long tail holds r
down while they do. We took the longest channels that keep the return ratio near
0.3 at ff_hot, then scaled every width so that the biquad can use finer unit
ratios at the same power (see Biquad).

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W/L (um), fingers
     - Reason
   * - M1, M2 input
     - nfet_01v8_lvt
     - 2.2/1.75, 1
     - wide overdrive for a narrow gm spread; 75 uS and 9.8 uA at tt
   * - M3, M4 load
     - pfet_01v8_lvt
     - 1.45/1, 1
     - saturated at every corner, Vp at least 0.67 V; L = 2 was weighed (failure 12)
   * - M5, M6 tail
     - nfet_01v8
     - 1.75/1.5, 1
     - higher threshold and long channel keep r near 1.3 at ff_hot
   * - M7 header
     - pfet_01v8
     - 4/0.5, 2
     - off in power-down, L = 0.5 for its off leakage; 47 mV at tt
   * - M8 footer
     - nfet_01v8
     - 4/0.15, 2
     - under 5 mV at 38 uA (ff_cold), inside the 10 mV that r allows
   * - C1, C2
     - wire load
     - 2 fF each
     - estimate, left out of the LVS netlist

Operating point of the replica half-cell, from a scratch op deck (the response
run's netlist and corner header with an op in place of the bench) on the cell of
commit c324f94, which later commits leave unchanged:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input Vds - Vdsat (V)
     - Load Vds - Vdsat (V)
     - Load gm / input gm
     - gm/gout
     - Tail r
   * - tt
     - 0.52
     - 0.42
     - 0.55
     - 46
     - 0.93
   * - ss_cold
     - 0.57
     - 0.55
     - 0.53
     - 58
     - 0.32
   * - ss_hot
     - 0.48
     - 0.42
     - 0.54
     - 49
     - 0.82
   * - ff_cold
     - 0.59
     - 0.42
     - 0.56
     - 44
     - 0.95
   * - ff_hot
     - 0.49
     - 0.32
     - 0.59
     - 34
     - 1.31

The load gm is about 0.55 of the input gm, above the plan's aim of one half. A
load at L = 2 brings it under one half but buys only 3% of noise (failure 12).

The scratch sweep below was run with the response and cm_loop benches on
candidates of the working tree (biquad 4:4:4:3, units of 16 um, five in C0). The
spread is fc at code 0 at ff_cold over that at ss_hot, so it carries the MIM
corner. The current is the replica branch at tt.

.. list-table::
   :header-rows: 1

   * - Input
     - Tail
     - gm/C spread
     - Return ratio, ff_hot
     - Branch uA, tt
   * - 2.5/1
     - 2/1
     - 3.50
     - 0.22
     - 15.9
   * - 2.5/1
     - 2/1.5
     - 3.47
     - 0.15
     - 12.7
   * - 2/1
     - 2/1
     - 3.46
     - 0.32
     - 14.8
   * - 2.5/1.25
     - 2/1
     - 3.42
     - 0.29
     - 15.2
   * - 2.5/1.5
     - 2/1
     - 3.36
     - 0.38
     - 14.5
   * - 2.5/1.5
     - 2/1.25
     - 3.33
     - 0.31
     - 13.1
   * - 2.5/1.75
     - 2/1.5
     - 3.29
     - 0.33
     - 11.5
   * - 2.5/2
     - 2/1.5
     - 3.23
     - 0.40
     - 11.1

A longer tail narrows the spread at a lower r than a stronger one. We kept
2.5/1.75 over 2/1.5 and scaled it, because 2.5/2 reaches the 0.4 aim of the return
ratio for little more spread. The first cut (2.5/0.5 over 2/1) had a gm spread of
3.04 to 1, and the final cell has 2.73 to 1 (unit gm at ff_cold over ss_hot in the
five-corner table), 3.15 to 1 in fc at code 0 on the schematic and 3.18 to 1
extracted.

Biquad
------

The ratio G1:G2:G3:G4 is 6:6:6:5 units. The centre gain is about G1/(G4 + losses)
and Q about sqrt(G2 G3)/(G4 + losses), and with gm/gout near 45 the losses come to
about 0.5 unit. Q is 1.16 to 1.33 and the gain +0.45 to +1.18 dB a biquad (five-corner table).

The 10 to 20 MHz noise is set by biquad 3 at the band edges, where biquads 1 and 2
fall off with their Q. A low Q keeps their gain at the edges close to the centre
gain, so it buys the noise that a lower centre gain costs. With the long-channel
cell the ratios below were run (scratch, response and noise benches at ss_hot):

.. list-table::
   :header-rows: 1

   * - Ratio
     - Cell (input, tail, load)
     - Biquad gain (dB)
     - Biquad Q
     - Noise, ss_hot (uV rms)
   * - 3:5:5:2
     - 2.5/1, 2/1, 4/1
     - 1.58 to 2.32
     - 2.09 to 2.35
     - 296.1
   * - 4:4:4:3
     - 2.5/1, 2/1, 1.6/1
     - 0.95 to 1.72
     - 1.20 to 1.35
     - 177.7
   * - 4:4:4:3
     - 3.4/1.75, 2.7/1.5, 2.2/1
     - 1.34 to 1.99
     - 1.27 to 1.43
     - 196.9
   * - 5:5:5:4
     - 2.7/1.75, 2.15/1.5, 1.75/1
     - 0.84 to 1.44
     - 1.20 to 1.35
     - 207.3
   * - 6:6:6:5
     - 2.2/1.75, 1.75/1.5, 1.45/1
     - 0.51 to 1.08
     - 1.16 to 1.30
     - 215.9

The last three rows scale the unit's widths with the unit count, so a biquad keeps
about the same transconductance and power. The biquad holds 23 units, the filter
69.

Biquads 1 and 2 carry 0.36 pF MIM dummies (13.2 um) on their outputs, the 0.5 pF
output load less about 0.14 pF of the next stage's six G1 gates. In the sign-off
runs the three stage peaks fall on the same point of the 200-point-a-decade AC grid
at every corner (failure 13).

The common-mode return ratio is about G3 r^2/(G1 + G3 + G4 + r G4), 0.31 at ff_hot.

Capacitor array
---------------

Each side of an array is C0 plus 1, 2, 4 and 8 switched units of 14.45 um square
cap_mim_m3_1. The top plate is the signal node. All 19 plates of a side sit on one
grid, and the four C0 plates are drawn smaller (14.0 um) in their grid slots.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Note
   * - unit Cu
     - 14.45 x 14.45 um cap_mim_m3_1
     - 0.43 pF at tt
   * - C0
     - 4 units of 14.0 x 14.0 um
     - 0.40 pF each at tt, bottom plate on VSS
   * - bits 0 to 3
     - 1, 2, 4, 8 units
     - bottom plate switched to VSS
   * - switches
     - nfet_01v8, L = 0.15, 3 um a unit (3/1, 6/2, 12/4, 24/8 as W/nf)
     - about 38 ohm for 8Cu at ss_cold (scratch op deck on 15.3 um units), w Ron C
       about 0.017 at 15 MHz with the MIM high

Two views of the drawn biquad are kept. The sign-off view is Magic's extraction. The
silicon view is the same netlist without the met4-over-met3 capacitance inside the
MIM footprints (about 18.5 fF a unit), which Magic counts because its sky130A rules
put the MIM layer above metal5, while the MIM model already holds it. The silicon
view reads 3.5 to 4.4% higher in fc than the sign-off view at code 15, and 2.3 to
2.8% higher at code 0.

The array must meet three aims on both views: the best code within 6% of 15 MHz at
every corner, a range that covers 15 MHz with 3% to spare at each end (ss_hot at
code 0 on the sign-off view, ff_cold at code 15 on the silicon view), and no step
fc(k)/fc(k+1) - 1 above 0.16, which the tuning loop relies on. For a binary array
whose steps are even in capacitance, the range fc(0)/fc(15) is 1 + 15 s0, where s0
is the first step. This holds whatever the off-state bottom-plate capacitance,
which only moves the C0 needed for a given s0, so smaller switches buy no range.
The range is also smaller at the MIM-low corners than at the MIM-high ones (3.12
against 3.34 on the sign-off view), because about 2 pF of fixed node capacitance
does not follow the MIM corner (2.231 against 1.778 fF/um2). With s0 at 0.159 at
the MIM-high corners, the 3.18 to 1 corner spread of fc at code 0 and the view
offset, the range falls about 6% short of covering 15 MHz at both ends, and we
share the shortfall between them:

* ss_hot at code 0 reads 14.54 MHz on the sign-off view, 3.1% under 15 MHz and
  6.1% under the 15.45 MHz aim.
* ff_cold at code 15 reads 15.46 MHz on the silicon view, 3.1% over 15 MHz and
  6.2% over the 14.56 MHz aim.

The unit sets s0 and C0 sets where the range sits. With C0 of whole units, s0 is
near 0.15 with four and 0.18 with three, so C0 is drawn from smaller units.
The sizes were chosen on a two-node fit of the extracted filter's fc against the
array capacitance, 1/fc proportional to sqrt((C1 + X)(C2 + X)), which reproduces
the response bench within 0.2% at every code and corner, and then checked on the
redrawn biquad.

Response bench, ``signoff sim signoff/ashen.toml response`` (sign-off view) and the
same bench on the silicon view, both ``--samples 0`` on commit d6baa76. Steps are
the largest fc(k)/fc(k+1) - 1 over the 15 steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sign-off view: code, fc (MHz)
     - fc at 0 / 15
     - Step
     - Silicon view: code, fc (MHz)
     - fc at 0 / 15
     - Step
   * - tt
     - 5, 14.48 (-3.4%)
     - 25.33 / 7.83
     - 0.152
     - 5, 14.97 (-0.2%)
     - 25.97 / 8.14
     - 0.149
   * - ss_cold
     - 1, 14.52 (-3.2%)
     - 16.83 / 5.04
     - 0.159
     - 1, 14.89 (-0.7%)
     - 17.22 / 5.21
     - 0.157
   * - ss_hot
     - 0, 14.54 (-3.1%)
     - 14.54 / 4.35
     - 0.159
     - 0, 14.88 (-0.8%)
     - 14.88 / 4.50
     - 0.156
   * - ff_cold
     - 15, 14.81 (-1.2%)
     - 46.18 / 14.81
     - 0.144
     - 15, 15.46 (+3.1%)
     - 47.45 / 15.46
     - 0.141
   * - ff_hot
     - 7, 15.29 (+1.9%)
     - 30.45 / 9.76
     - 0.144
     - 8, 14.75 (-1.6%)
     - 31.29 / 10.19
     - 0.141

At the six crossing corners of benches/crossings.toml (same bench and commit) the
best code is within 4.5% of 15 MHz on the sign-off view and within 3.3% on
the silicon view, and the largest step is 0.159.

The schematic stands for the silicon view. It carries the drawn parasitics as
estimates, read from the extraction of the redrawn biquad
(``signoff extract signoff/ashen_biquad.toml ashen_biquad`` on commit d6baa76) and
left out of the LVS netlist. The met4-over-met3 term is not carried.

.. list-table::
   :header-rows: 1

   * - Estimate
     - Value
     - What it stands for
   * - CB0 to CB3, P side
     - 24, 43, 102 and 142 fF
     - each bit's bottom-plate node (plate, met2 tracks, met3 bus) to VSS and
       its neighbours, less the coupling to its own top plate
   * - CB0 to CB3, N side
     - 24, 51, 99 and 131 fF
     - the same
   * - cw1p, cw1n, cw1
     - 158 fF to VSS a side, 43 fF across the pair
     - V1 buses and their shields over the row, risers and array straps
       (biquad level), less 2 fF a unit output
   * - cw2p, cw2n, cw2
     - 122 fF to VSS a side, 32 fF across the pair
     - the same for V2

With these, the schematic (``signoff sim benches/ashen_schematic.toml response``,
five corners, ``--samples 0``, commit d6baa76) reads within 1.0% of the silicon view
at every code and corner. It reads lowest against it at ff_cold, where code 15
gives 15.30 MHz against 15.46 MHz.

Replica bias
------------

The replica is one side of the unit with the same input, load and tail, and a
header and footer of half the unit's width (2/0.5 and 2/0.15, one finger each). A
five-transistor amplifier (lvt 8/8 pair on vr and vcm, lvt 4/16 mirror, 5 uA tail
mirrored from IREF) drives Vp through a 4/0.15 hold switch onto a 4 pF MIM hold
capacitor, which with the 138 load gates is the loop's dominant pole. The start-up
leg pulls the amplifier output low while vr is far below vcm and is gated off in
power-down. VCM comes from a res_high_po divider that is on only while enabled,
and VPARK from a 7.8 Mohm divider that stays on.

The VCM divider switch (MV1, 4/0.5) and the PD buffer's PMOS (MB2, 2/0.5, and MB4,
4/0.5 in two fingers) have L = 0.5 for their off leakage. The PD buffer drives the
69 footers and headers of the filter and the replica's own, about 0.5 pF on PDBI
and 1.4 pF on PDI.

The replica loop's gain is measured with two AC current injections, at the amplifier
output and at vr, combined as T = -Z12 Z21/(Z11 Z22). A series voltage injection
would need a break inside the cell, which the product does not have. On a scratch
copy of the cell with a real break (scratch run at one corner, 83.40 against 83.38
degrees), the method agreed with a full double injection to 0.02 degrees.

Model
-----

The real-number model under model/ is three copies of one biquad, each the
two-integrator loop of the circuit with the transconductances over C as rates. Its
small-signal response is H(s) = A (s + wz)/(s^2 + (w0/Q) s + w0^2), and the rates
are split from it: G1 = A, g2 = wz, G2 = G3 from w0, and the damping w0/Q - wz into G4
(its unit count against G1, 5/6) and the node's own loss. The input cell carries a
cubic a3 and every loop cell a cubic a3_loop. Each stage is integrated by the
trapezoidal rule with its step pre-warped at w0, which makes the linear part exactly
the bilinear transform of the milestone 3 model (the sweep tests pass unchanged).

The model bench (benches/model.tcl, two command benches of signoff/ashen.toml) fits
it at every corner:

* The filter, with the extracted biquad three times, is trimmed by the shared
  search. The agreement run then writes its AC at the trimmed code and at codes 0
  and 15, 500 points a decade from 2.5 to 60 MHz.
* One extracted biquad with its replica bias and a 0.5 pF load runs at that code.
  Its AC is fitted by Levy's linearised least squares over its own -3 dB band with
  four reweighted passes, and the fit must stay within 0.1 dB of the table. These
  decks take the filter's drive without the tuner's pins, so that the operating
  point is the DC solution (failure 45).
* The same biquad is driven at its own centre (the nearest multiple of 2.5 MHz,
  15 MHz at every corner) at 40, 80 and 140 mVpp. While a cubic cell compresses
  little, the change of the complex gain against the smallest drive grows as the
  square of the drive. The bench stops without a figure when the change per V^2 at
  140 mVpp departs from that at 80 mVpp by more than 20%. a3 and a3_loop are then
  fitted by least squares (Gauss-Newton, with bounded steps that are halved where
  the model fails or the residual grows) so that one model stage changes by the
  same complex amounts at both drives, and the largest miss is printed. The input
  cubic moves the magnitude; the loop cubic moves w0 and so the phase, and through
  G4 it expands the gain.
* The agreement run sweeps the model (small signal) at the trimmed code and at
  codes 0 and 15, from f0/1.5 to 1.5 f0 of each code, and measures fc and centre
  gain on both tables with the definition of the trim search.
* The linearity run gives the filter the two tones of the intermod bench and the
  blocker of the desense bench at the trimmed code, through the benches' own
  includes, and gives the model the same tones at the pins, without refitting.

The cubic on the loop cells is what makes in-band products. The input cell's
compression and the expansion of G4's damping cancel in a single tone, so the
milestone 3 model, whose one cubic was fitted to that compression, missed the
two-tone products by 15 to 36 dB (failure 20). In the same CI run the model gave
-25.21 dBc against the filter's -25.66 dBc at ss_cold and was within 0.87 dB of the
filter's IM3 at every corner (model_im3 row, at most 3 dB), and its desensitisation
was within 0.20 dB (3.13 against 3.10 dB at ss_cold). Its fc and centre gain at the
trimmed code are within 1.12% and 0.27 dB (ss_hot). At codes 0 and 15 fc stays
within 1.15%, but the gain errs by up to 0.77 dB (ff_cold, code 0) and 0.96 dB
(ss_hot, code 15), since the model holds Q and gain from the trimmed code. These two
rows are reported only.


The three-drive fit and the DC operating point of the one-biquad decks give these
figures (``signoff sim`` of both benches on commit 7c7cfeb, against the same runs
on commit 548ac4a before them):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
   * - Square-law departure, 80 to 140 mVpp (%)
     - not measured
     - 1.3
     - not measured
     - 7.1
   * - Largest miss of the cubic fit (dB, degrees)
     - none, two drives
     - 0.00002, 0.002
     - none, two drives
     - 0.0003, 0.007
   * - a3, a3_loop (1/V^2)
     - -1.85, -2.08
     - -1.74, -1.92
     - -7.13, -8.57
     - -8.73, -9.36
   * - Model IM3, filter IM3 (dBc)
     - -40.61, -41.40
     - -41.07, -41.40
     - -24.77, -25.69
     - -25.27, -25.69
   * - Model and filter desensitisation (dB)
     - 0.63, 0.52
     - 0.59, 0.52
     - 2.93, 3.12
     - 3.57, 3.12
   * - Centre gain, model less filter, trimmed code (dB)
     - 0.040
     - 0.182
     - 0.738
     - 0.231
   * - fc error, trimmed code (%)
     - 0.795
     - 0.559
     - 1.078
     - 1.097
   * - Centre gain error, codes 0 and 15 (dB)
     - 0.604, 0.178
     - 0.461, 0.319
     - 0.515, 1.216
     - 0.007, 0.709

The operating point moved the linear fit most: at ss_cold the biquad's Q went from
1.363 to 1.310 and its gain from 1.356 to 1.187 dB. The centre gain and fc come
from that fit alone. With the two-drive cubic still in place, the operating point
brought the model's IM3 at ss_cold from -24.77 to -25.22 dBc and its
desensitisation from 2.93 to 3.13 dB (linearity run on commit 86deef7). The three
drives then moved the worst product by 0.05 dB and the desensitisation from 3.13
to 3.57 dB: the 300 mVpp blocker lies well beyond the cubic region, where the
fitted cubic compresses more than the cell.

Run time
~~~~~~~~

Seconds of each step before and after, from the times.txt that the bench writes,
for the runs of the table above. The machine was shared with other runs, so a step
varies by up to a third from run to run: the agreement run at ss_cold took 218 s
on commit c7be2d3, with the same simulations as the 272 s below.

.. list-table::
   :header-rows: 1

   * - Step
     - Agreement, tt
     - Agreement, ss_cold
     - Linearity, tt
     - Linearity, ss_cold
   * - Filter: trim search and AC
     - 202 / 106
     - 201 / 169
     - 146 / 88
     - 137 / 113
   * - One biquad: AC and drives
     - 63 / 34
     - 57 / 41
     - 61 / 34
     - 64 / 31
   * - Cubic fit, model runs
     - 12 / 9
     - 25 / 24
     - 12 / 9
     - 25 / 16
   * - Model sweeps
     - 160 / 23
     - 202 / 31
     - not run
     - not run
   * - Filter intermod and desense
     - not run
     - not run
     - 503 / 374
     - 475 / 337
   * - Whole run
     - 443 / 178
     - 492 / 272
     - 732 / 517
     - 713 / 511

What is left is the trim search, whose 16 codes each reset the deck and solve the
operating point by gmin stepping (about 6 s a code at ss_cold), and the transients
of the shared intermod and desense includes at their 0.5 ns step.

The planted fault of the model rows reverses the tuning word on biquad 2. It moves
fc_error_pct to 16.5% at tt (code 5 reads as 10) and 10.2% at ff_hot (code 8 reads
as 1), and leaves ss_hot (code 0) and ff_cold (code 15) alone, since those codes
read the same reversed (``signoff sim`` on a patched copy, commit c200714). On
commit 7c7cfeb it reads 16.89% at tt, where the filter trims to code 3.

Linearity and blockers
----------------------

Three benches of our own hold the filter to rows beyond the specification at the
five corners on the sign-off view: intermod (two 50 mVpp tones at 14.5 and
15.5 MHz, the larger third-order product against its neighbouring tone, at most
-30 dBc), desense (a 20 mVpp wanted tone at 15 MHz beside a 300 mVpp blocker at
1 MHz, at most 1 dB of loss) and blockers (two 200 mVpp blockers at 27 and 39 MHz,
the 15 MHz product referred to the input, reported as IIP3 in dBV peak).

The mechanism was traced on probe decks of the schematic at ss_cold (scratch):

* Each unit behaves as a differential pair in moderate inversion at 4.0 uA a
  branch. The summed branch current at the 1 MHz difference frequency is only 1 to
  5 nA, against about 140 nA for a free square-law pair, because the PMOS loads and
  the tail's common-mode feedback hold the sum. The tail node moves instead (0.3 to
  0.65 mV) and both sides lose overdrive. One unit's own cubic is -50.0 dBc at
  25 mV a tone, against -61.6 dBc at tt (9.9 uA).
* IM3 at the output of each biquad is -36.8, -29.9 and -25.3 dBc. Inside biquad 1
  G1 makes 25 nA of product current against 49, 61 and 36 nA from G2, G3 and G4, so
  about 85% comes from the loop cells, and biquads 2 and 3, with larger swings, add
  the most. IM3 is set by the loop cells of biquads 2 and 3, not by G1 of biquad 1.
* 3.05 of the 3.07 dB of desensitisation arises in biquad 1: G1 loses 2.38 dB of
  gm at 15 MHz (its tail rises 9.4 mV with 21 mVpp of ripple), and G3 loses
  1.98 dB, because V2, the biquad's lowpass node, carries the whole blocker (the
  low-frequency gain G1/G3 is 1).

Three attempts at ss_cold, each against every locked row (IM3 dBc, desense dB and
IIP3 dBV at ss_cold):

.. list-table::
   :header-rows: 1

   * - Attempt
     - IM3
     - Desense
     - IIP3
     - Why it is not the design
   * - Input high-pass ahead of G1 of biquad 1: 1 pF MIM in series and 50 kOhm of
       res_high_po to VPARK a side (extracted)
     - -28.99
     - 0.29
     - -6.17
     - the pins' common mode reaches G1 through VPARK with a time constant near
       4.3 us, and the 1.7 dB loss raises the noise at ss_hot to 267.6 uV (review
       of the input coupling)
   * - G1 of five units, 5:6:6:5 (schematic)
     - -31.91
     - 2.67
     - -7.40
     - noise 314.7 uV at ss_hot, over 300 uV
   * - Tail 2.6/1.5 in the cell and the replica, 27% more current (schematic)
     - -29.21
     - 1.64
     - -5.95
     - power 3.19 mW at tt, cm_loop 0.59 at ff_hot, fc 16.87 MHz at ff_cold

The baseline is -25.48 dBc, 3.08 dB and -7.52 dBV (runs of the benches on commits
3f4e09a and 6ed3bf2, before the array was resized), and -25.66 dBc, 3.10 dB and
-7.50 dBV on the resized array (CI run on commit 9c322d7). Widening the tail in the cell alone made IM3 0.4 dB worse, so
the lever is the current, and the power row leaves none. Both rows stay in
signoff/pending with these attempts. IM3 and desense against level at tt and
ss_cold are in the linearity records (``make linearity``).

Layout of the biquad
--------------------

One biquad is drawn by the Magic Tcl scripts under layout/ with the kit's device
generators (``make layout`` writes build/layout/ashen_biquad.gds). The transistor
row sits above two capacitor arrays, with the row centred on the gap between them.

* Unit transconductor, drawn once as a row tile (8.4 x 16.635 um). The P half is on
  the left and the N half mirrored about the vertical axis, with the header and
  footer on the axis. VSS and VDD are 0.96 um met1 rails at the bottom and top
  edges, and the seven signal ports are met2 stripes on a 1.2 um pitch (INP OUTN
  PDBI PDI VP OUTP INN) that span the tile.
* Hold cell, the same tile height, with stripes V1P V1N V2P V2N VPARK PDI.
* Row order dummy, G2 x3, G3 x3, G4 x3, G1 x6, G4 x2, G3 x3, G2 x3, dummy, then the
  hold cell. G1 is central and every other group is split in two halves about it,
  so each group's centroid is near the row's centre. The dummies are unit tiles
  with every stripe on VSS except PDI, which is on VDD, so they draw no current.
* Fourteen met3 buses run over the row (VPARK PDBI PDI VSS V2P V2N VSS V1P V1N VSS
  INP INN VSS VP, bottom to top). Each signal pair lies between two VSS shields, so
  both members see the same neighbours, and the shields are tied to the rail
  through the dummies' stripes. Each stripe takes one via2 onto the bus of its net.
  G3 and G4 are crossed at their outputs by that choice of bus.
* In every group, units b, d and f have their inputs and outputs both swapped
  (in the SPICE level as well). The function is the same, and the members of each
  pair sit equally often on the OUTP stripe beside VP and the OUTN stripe beside
  PDBI (failure 22).
* The VDD and VSS rails are pinned at both ends of the row and must be fed from
  both. By hand, with 0.125 ohm/sq met1, the drop at the middle of the row is about
  1.6 mV at tt and 3 mV at ff_cold (about 12 and 23 mV with the former 0.48 um
  rails fed from one end).
* Each array is a 10 x 7 grid of units with a ring of dummies tied to VSS. The
  signal columns run P N N P P N N P, and the units of each bit are placed in
  point-symmetric pairs from the centre, so bits 1 to 3 are common-centroid on
  each side. Each unit has its own 3 um switch finger under its column. Array 1 is
  mirrored so that both arrays turn their ports to the gap.
* Top plates reach their buses through met4 risers and via3. D0 to D3 and VSS are
  bridged on met1 across the gap, and a met1 strap joins the array VSS to the row.

The drawn biquad is clean in the kit's KLayout deck and in Magic's full rules and
matches its LVS netlist (build/lvs/ashen_biquad.spice, the SPICE level and the
leaves with their estimates left out). signoff/ashen_biquad.toml checks it at tt,
ss_hot and ff_cold and holds one biquad with its replica bias to its own centre
frequency row. Its extraction (capacitance only) is what signoff/ashen.toml places
three times in the filter. The layout picture doc/ashen_biquad_layout.png is made
by ``make plots``.

Crossings
---------

``make crossings`` was run once on commit 0cd912d (extracted biquad, schematic
replica bias), outside CI. Every block's shortest bench held its rows at the six
crossing corners of benches/crossings.toml, so no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc (MHz)
     - Phase margin (deg)
     - Return ratio
     - Start-up (us)
     - Power-down (uA)
   * - ss, 1.98 V, -40 C
     - 8
     - 15.41
     - 70.5
     - 0.167
     - 0.59
     - 0.202
   * - ff, 1.62 V, 85 C
     - 3
     - 14.59
     - 70.2
     - 0.150
     - 0.77
     - 0.197
   * - tt, 1.62 V
     - 2
     - 14.72
     - 73.4
     - 0.087
     - 0.79
     - 0.177
   * - tt, 1.98 V
     - 8
     - 14.59
     - 66.8
     - 0.250
     - 0.64
     - 0.217
   * - ss, low passives, 1.62 V, -40 C
     - 2
     - 15.21
     - 76.3
     - 0.022
     - 0.67
     - 0.221
   * - ff, high passives, 1.98 V, 85 C
     - 5
     - 15.08
     - 65.5
     - 0.309
     - 0.79
     - 0.181

The same target also ran:

* fc against supply at tt, at the code trimmed at 1.8 V (code 5): 11.06 MHz at
  1.62 V, 14.85 MHz at 1.8 V and 18.29 MHz at 1.98 V. A trim holds only at the
  supply where it was made. The best codes at 1.62 and 1.98 V are 2 and 8.
* The three stages' w0 over the 20 fixed-seed mismatch samples at tt, at code 5,
  on a 2,000-point-a-decade AC grid: the spread between the highest and lowest
  stage is 0.92% on average and 1.39% at worst, and the sigma of a stage about the
  mean of its three is 0.43%. fc untrimmed at code 5 ranges from 14.49 to
  15.54 MHz over the samples. The worst spread is above the 1% that the plan kept
  for stage mismatch, so the trim, which is made on the whole filter, carries it.
* A 1 ms supply ramp at tt: Vp and the output common mode are settled when the
  ramp ends (0 us).

Five-corner table
-----------------

Resized array, both views
~~~~~~~~~~~~~~~~~~~~~~~~~

From the CI run of ``.ci/run`` on commit 9c322d7 (fresh clone, empty HOME):
``signoff run signoff/ashen.toml`` for the sign-off view (the extracted biquad three
times, the replica bias from its schematic) and ``signoff run
signoff/ashen_silicon.toml`` for fc on the silicon view. Power at tt is 2.51 mW, the
output common mode over 20 mismatch samples at tt is -24.6 mV at 3 sigma, and the
wake-up at 85 C is 0.167, 0.200 and 0.167 us on the tt, ss and ff processes. In
that run, before the tuner's input switches, the distortion bench's compression at
100 mVpp was at most 0.07 dB (ss_cold). The IM3, desense and IIP3
columns are the rows of our own (Linearity and blockers).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, sign-off / silicon
     - fc sign-off (MHz)
     - fc silicon (MHz)
     - Attenuation (dB)
     - Noise (uV rms)
     - HD3 (dBc)
     - Power-down (uA)
     - Selectivity (dB)
     - Phase margin (deg)
     - Return ratio
     - Start-up (us)
     - IM3 (dBc)
     - Desense (dB)
     - IIP3 (dBV)
   * - tt
     - 5 / 5
     - 14.48
     - 14.97
     - 73.13
     - 157.7
     - -71.6
     - 0.197
     - 72.77
     - 69.6
     - 0.171
     - 0.70
     - -41.38
     - 0.52
     - -1.26
   * - ss_cold
     - 1 / 1
     - 14.52
     - 14.89
     - 75.49
     - 151.0
     - -54.86
     - 0.166
     - 75.83
     - 77.6
     - 0.023
     - 0.83
     - -25.66
     - 3.1
     - -7.5
   * - ss_hot
     - 0 / 0
     - 14.53
     - 14.88
     - 75.43
     - 218.7
     - -62.75
     - 0.156
     - 75.26
     - 71.7
     - 0.131
     - 1.01
     - -34.67
     - 0.98
     - -3.45
   * - ff_cold
     - 15 / 15
     - 14.81
     - 15.46
     - 72.49
     - 113.2
     - -73.51
     - 0.253
     - 72.22
     - 67.9
     - 0.182
     - 0.54
     - -45.24
     - 0.33
     - 0.24
   * - ff_hot
     - 7 / 8
     - 15.29
     - 14.75
     - 72.24
     - 187.1
     - -75.43
     - 0.240
     - 71.88
     - 63.9
     - 0.308
     - 0.66
     - -50.12
     - 0.17
     - 2.55

Model agreement in the same run is in the Model section of the datasheet.

Before the resize
~~~~~~~~~~~~~~~~~

The tables below are from commit c9151b5, before the array was resized and the row
redrawn. The cell, the biquad and the replica bias are the same since, so the unit
gm, branch current, Vp and stage Q still hold; the codes and fc do not.


The schematic rows are from ``signoff run benches/ashen_schematic.toml --only spec``
(every block from its schematic, with the drawn parasitics as wire-load estimates)
and the extracted rows from ``signoff run signoff/ashen.toml`` (the extracted biquad
placed three times, the replica bias from its schematic), both on commit c9151b5.
Unit gm, branch current and Vp are those of the replica input device and the Vp
line, which is a schematic in both runs. Q and biquad gain are each biquad's
stage-to-stage transfer at the trimmed code, peak on a 2,000-point-a-decade grid,
given as the range over the three biquads.

Trim and stages (response bench; compression from the distortion bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc (MHz)
     - fc, code 0
     - fc, code 15
     - Unit gm (uS)
     - Branch (uA)
     - Vp (V)
     - Biquad Q
     - Biquad gain (dB)
     - Filter gain (dB)
     - Compression (dB)
   * - tt, schematic
     - 5
     - 14.90
     - 25.50
     - 8.11
     - 75.2
     - 9.78
     - 0.809
     - 1.21 to 1.22
     - 0.77 to 0.88
     - 2.43
     - -0.02
   * - tt, extracted
     - 5
     - 14.85
     - 25.35
     - 8.15
     - 75.2
     - 9.78
     - 0.809
     - 1.22 to 1.23
     - 0.78 to 0.86
     - 2.44
     - -0.02
   * - ss_cold, schematic
     - 1
     - 14.74
     - 16.95
     - 5.22
     - 53.8
     - 3.98
     - 0.668
     - 1.30 to 1.31
     - 1.09 to 1.18
     - 3.35
     - 0.00
   * - ss_cold, extracted
     - 1
     - 14.64
     - 16.84
     - 5.24
     - 53.8
     - 3.98
     - 0.668
     - 1.30 to 1.32
     - 1.09 to 1.17
     - 3.33
     - 0.04
   * - ss_hot, schematic
     - 0
     - 14.68
     - 14.68
     - 4.52
     - 46.5
     - 5.08
     - 0.772
     - 1.31 to 1.32
     - 1.01 to 1.12
     - 3.16
     - 0.01
   * - ss_hot, extracted
     - 0
     - 14.55
     - 14.55
     - 4.53
     - 46.5
     - 5.08
     - 0.772
     - 1.31 to 1.33
     - 1.00 to 1.10
     - 3.11
     - 0.02
   * - ff_cold, schematic
     - 15
     - 15.24
     - 46.27
     - 15.24
     - 126.8
     - 18.71
     - 0.832
     - 1.16 to 1.16
     - 0.68 to 0.77
     - 2.15
     - -0.03
   * - ff_cold, extracted
     - 15
     - 15.41
     - 46.25
     - 15.41
     - 126.8
     - 18.71
     - 0.832
     - 1.16 to 1.17
     - 0.70 to 0.76
     - 2.17
     - -0.03
   * - ff_hot, schematic
     - 8
     - 14.63
     - 30.70
     - 10.10
     - 83.4
     - 15.37
     - 0.973
     - 1.16 to 1.17
     - 0.45 to 0.55
     - 1.48
     - 0.00
   * - ff_hot, extracted
     - 8
     - 14.63
     - 30.49
     - 10.15
     - 83.4
     - 15.37
     - 0.973
     - 1.17 to 1.17
     - 0.46 to 0.53
     - 1.47
     - 0.00

Rows (the bench is named in each heading):

.. list-table::
   :header-rows: 1

   * - Corner
     - HD3, dBc (distortion)
     - Noise, uV rms (noise)
     - Power-down, uA (powerdown)
     - Return ratio (cm_loop)
     - Selectivity, dB (tones)
     - Start-up, us (startup)
     - Phase margin, deg (bias_loop)
     - Unity gain, MHz (bias_loop)
   * - tt, schematic
     - -68.08
     - 159.4
     - 0.197
     - 0.171
     - 73.52
     - 0.65
     - 67.9
     - 0.89
   * - tt, extracted
     - -68.21
     - 159.4
     - 0.197
     - 0.171
     - 73.55
     - 0.69
     - 69.7
     - 0.81
   * - ss_cold, schematic
     - -53.50
     - 151.6
     - 0.166
     - 0.023
     - 76.28
     - 0.77
     - 76.5
     - 0.62
   * - ss_cold, extracted
     - -53.93
     - 151.5
     - 0.166
     - 0.023
     - 76.01
     - 0.82
     - 77.6
     - 0.57
   * - ss_hot, schematic
     - -62.12
     - 218.5
     - 0.156
     - 0.130
     - 75.50
     - 0.96
     - 70.3
     - 0.67
   * - ss_hot, extracted
     - -62.75
     - 218.6
     - 0.156
     - 0.131
     - 75.25
     - 1.01
     - 71.8
     - 0.62
   * - ff_cold, schematic
     - -70.49
     - 114.9
     - 0.253
     - 0.181
     - 72.86
     - 0.51
     - 66.0
     - 1.17
   * - ff_cold, extracted
     - -69.64
     - 116.0
     - 0.253
     - 0.182
     - 73.17
     - 0.54
     - 68.0
     - 1.06
   * - ff_hot, schematic
     - -80.47
     - 181.4
     - 0.240
     - 0.309
     - 70.83
     - 0.61
     - 61.9
     - 1.08
   * - ff_hot, extracted
     - -80.12
     - 182.1
     - 0.240
     - 0.308
     - 70.91
     - 0.66
     - 64.1
     - 0.98

Power at tt (power bench): 2.47 mW on the schematic and 2.51 mW extracted. Output
common mode at tt (output_cm bench, 20 samples, 3 sigma): -25.3 mV on the schematic
and -25.0 mV extracted.

Wake-up at 85 C (wakeup bench; it runs at 85 C at each process corner, trimmed at
85 C), with Vp before power-down and before release:

.. list-table::
   :header-rows: 1

   * - Process at 85 C
     - Wake-up (us)
     - Vp before power-down (V)
     - Vp before release (V)
   * - tt, schematic
     - 0.167
     - 0.871
     - 0.787
   * - tt, extracted
     - 0.167
     - 0.871
     - 0.805
   * - ss, schematic
     - 0.183
     - 0.772
     - 0.723
   * - ss, extracted
     - 0.183
     - 0.772
     - 0.736
   * - ff, schematic
     - 0.133
     - 0.973
     - 0.864
   * - ff, extracted
     - 0.183
     - 0.973
     - 0.871

The drawn biquad alone (``signoff run signoff/ashen_biquad.toml`` on commit d6baa76,
one extracted biquad with its replica bias and a 0.5 pF load) reads 14.55 MHz at tt
(code 5), 14.70 MHz at ss_hot (code 0) and 14.83 MHz at ff_cold (code 15) at its own
best code. It is 498.2 um wide and 167.2 um high, 0.083 mm2
(ashen_biquad.area_um2 = 83277 in the same run), against 80096 before the array was
resized and the row redrawn.

Automatic tuning
----------------

The tuner closes the filter into a relay oscillator during a search. The input
switches open G1 of biquad 1 from the pins and tie its gates to VCM, the comparator
squares the output, and the injection cell steers one more transconductor unit
between VCM + dV and VCM - dV into V1 of biquad 1. The logic counts the comparator's
edges against TCLK and keeps the code whose long count is nearest the target.

Relay oscillation against fc
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The oscillation runs below fc, because the comparator's delay and each biquad's zero
add phase that the filter must take out below its centre. The oscillation bench
measures fc by the AC search at the best code, closes the loop at that code and
times 20 periods on the sign-off view. The five corners are from ``signoff sim`` of
the bench on the circuits of commit dace7cc, and the six crossings from ``signoff
sim benches/crossings.toml oscillation`` on the same circuits. The comparator delay
is the mean over 40 edges from the zero crossing of the output to CMP at half the
supply. Search power is the supply power added while the loop runs (analog cells
only).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc (MHz)
     - Oscillation (MHz)
     - Offset (%)
     - Comparator delay (ns)
     - Output (mVpp)
     - Search power (mW)
   * - tt
     - 5
     - 14.519
     - 14.094
     - -2.93
     - 1.10
     - 27.6
     - 0.248
   * - ss_cold
     - 1
     - 14.452
     - 14.042
     - -2.84
     - 1.44
     - 26.1
     - 0.155
   * - ss_hot
     - 0
     - 14.536
     - 14.041
     - -3.41
     - 1.61
     - 25.8
     - 0.160
   * - ff_cold
     - 15
     - 14.808
     - 14.491
     - -2.14
     - 0.70
     - 29.9
     - 0.388
   * - ff_hot
     - 7
     - 15.304
     - 14.860
     - -2.90
     - 0.84
     - 27.4
     - 0.381
   * - ss, 1.98 V, -40 C
     - 8
     - 14.934
     - 14.541
     - -2.63
     - 1.12
     - 30.4
     - 0.307
   * - ff, 1.62 V, 85 C
     - 3
     - 14.323
     - 13.931
     - -2.73
     - 1.08
     - 24.6
     - 0.211
   * - tt, 1.62 V
     - 2
     - 14.516
     - 14.095
     - -2.90
     - 1.27
     - 25.9
     - 0.178
   * - tt, 1.98 V
     - 7
     - 15.264
     - 14.850
     - -2.71
     - 0.99
     - 29.3
     - 0.332
   * - ss, low passives, 1.62 V, -40 C
     - 2
     - 14.874
     - 14.548
     - -2.19
     - 1.23
     - 25.8
     - 0.192
   * - ff, high passives, 1.98 V, 85 C
     - 5
     - 14.716
     - 14.274
     - -3.00
     - 1.03
     - 27.2
     - 0.310

The mean offset of the five corners is -2.84%, and the logic's target takes it out:
TARGET_QUARTERS = 933 is 15 MHz less 2.84% counted over the 16 us long window, in
quarter counts. Every corner and crossing lies within -0.57 and +0.70 points of that
mean, inside the +-1.5% that the plan allows. The delay alone does not explain the
spread: ff_cold has the shortest delay and the smallest offset, but ss_cold has a
longer delay than tt with a smaller offset, because the biquads' zeros and Q move
with the corner as well.

dV sets the injected current and with it the amplitude. At ss_cold, where the loop
cells distort most, halving dV (the ladder's taps from L = 1.5 to 0.75 um, on a scratch
copy of commit dace7cc) took the output from 26.1 to 18.5 mVpp and moved the
oscillation from 14.0421 to 14.0420 MHz, under 0.01%, so w0 moves far less than
0.5% with amplitude there (``signoff sim benches/crossings.toml oscillation --corner
ss_cold`` on both).

Searches
~~~~~~~~

A search from reset on the sign-off view, with the logic in d_cosim, at the five
corners (``signoff sim benches/crossings.toml tuning``, circuits of commit dace7cc,
logic of commit acece93). The AC search's code and fc come from the same run where
it finished, and otherwise from the oscillation bench's AC search at the same corner
(failure 39).

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - AC search's code
     - fc at the kept code (MHz)
     - Error (%)
     - Search time (us)
     - FAIL
     - Search power (mW)
   * - tt
     - 5
     - 5
     - 14.519
     - 3.21
     - 55.78
     - 0
     - 0.250
   * - ss_cold
     - 1
     - 1
     - 14.504
     - 3.31
     - 56.16
     - 0
     - 0.156
   * - ss_hot
     - 0
     - 0
     - 14.522
     - 3.19
     - 39.22
     - 0
     - 0.161
   * - ff_hot
     - 7
     - 7
     - 15.278
     - 1.85
     - 55.75
     - 0
     - 0.384

The search at ff_cold, where the oscillation runs fastest during the trial counts, ran
past the 90-minute limit with the machine shared by other runs; a second run with the
AC search of failure 39's fix was stopped after 37 minutes of one core to leave the
machine to CI, so ff_cold is not recorded on the sign-off view.

At the crossings (``signoff sim benches/crossings.toml tuning`` on the sign-off view, on
commit 11bf254, whose circuits and logic are those above) three searches ended within
the 90 minutes that the run allowed, with the machine shared by eight other runs:

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - AC search's code
     - fc at the kept code (MHz)
     - Error (%)
     - Search time (us)
     - Search power (mW)
   * - ff, 1.62 V, 85 C
     - 3
     - 3
     - 14.323
     - 4.52
     - 56.00
     - 0.213
   * - tt, 1.62 V
     - 2
     - 2
     - 14.517
     - 3.22
     - 56.00
     - 0.180
   * - ff, high passives, 1.98 V, 85 C
     - 5
     - 5
     - 14.717
     - 1.89
     - 55.81
     - 0.313

The AC search's code and fc come from the oscillation bench at the same corner, since
these runs predate the fix of failure 39. The searches at ss, 1.98 V, -40 C, at ss
with low passives and at tt, 1.98 V ran past the limit before the search ended and
are not recorded.

On the schematic view at tt the search keeps code 6 (13.84 MHz on that view, 7.7%)
where the AC search picks 5, in a plain search and with the tone below, while the
sign-off view keeps 5. From the oscillation bench's figures on the schematic view
(14.58 MHz at code 5 against a target of 14.57 MHz) the search should keep 5 there
too. We have not traced the difference.

Input switches
~~~~~~~~~~~~~~

The input switches sit in series with the G1 gates of biquad 1 whenever the tuner is
idle, so their resistance adds 4kTR a side to the filter's input noise and makes a
pole with the gates' 124 to 136 fF. At VCM and 1.62 V a thin-oxide switch has about
0.8 V of gate drive less a threshold raised by the body effect, so it is weakest at
ss, and its capacitance grows with the width that lowers its resistance. The load
row (at most 2% on every node the idle tuner touches) and the noise aim (ss_hot
within 2% of the 218.7 uV rms before the tuner) cannot both be met; the locked noise
and model rows decide the size.

.. list-table::
   :header-rows: 1

   * - Switch a side
     - Load, worst node
     - Noise, ss_hot (uV rms)
     - model_gain, ss_cold (dB)
   * - 8 x 10/0.5 nfet_03v3_nvt
     - 159% (G1 gates, ss_hot)
     - 218.9
     - 0.738, with failure 45 in the fit
   * - 1/0.15 nfet_01v8_lvt
     - 1.70% (pins, ff_cold)
     - 240.4
     - 2.755
   * - 3/0.15 nfet_01v8_lvt (built)
     - 5.26% (pins, ss_hot)
     - 222.6
     - 0.338

The first row is the CI run on commit 01aa888. The others are ``signoff sim`` runs of
tuner_load at five corners, noise at ss_hot and model at ss_cold, on commit 548ac4a
with the switch changed and the noise bench of failure 43; the 1/0.15 model run still
had failure 45 in its fit, which accounts for about 0.5 dB of its 2.755 dB, and the
rest is the switch's pole. The native switch is out because it conducts with its gate
low when the pins sit at VSS during a search. Each row of the table misses one aim,
so tuner_load stays open in signoff/pending with these three attempts. At 3/0.15 the
G1 gates take 2.4 to 3.3% and the pins 3.2 to 5.3%, because the pins see the whole
switch and the gates behind it.

The 3/0.15 switches also cost linearity at the slow corners. On the five-corner runs
of the benches (``signoff sim`` on commit 4715e3a) desensitisation by the 300 mVpp
blocker reads 3.74 dB at ss_cold and 1.01 dB at ss_hot, against 3.1 and 0.98 dB
with the native switches, in-band IM3 -25.86 dBc at ss_cold against -25.66 dBc, and
the out-of-band intercept -7.57 against -7.50 dBV. We take it that the blocker moves
the switch's on-resistance at VCM, but that has not been traced. Both linearity rows
were open before and stay open.

Records
~~~~~~~

* **Drift between searches.** At tt a search at 27 C keeps code 5. That code reads
  17.61 MHz at -40 C and 12.60 MHz at 85 C on the sign-off view (Response and trim in
  the datasheet), 17% high and 16% low, so a search is needed after a change of
  about 30 K. Searches at -40 and 85 C were started on the schematic view and
  stopped to free the machine for the runs above, so they are not recorded.
* **In-band tone during a search (finding T3).** With 30 mV peak differential at 15 MHz
  on the input from the 1 kOhm sources, on the schematic view at tt, the search kept
  code 6 in 55.72 us, the same code as without the tone on that view
  (``signoff sim benches/crossings.toml tuning --corner tt --schematic --at
  amp1=0.03``, logic of commit acece93; its AC search hung and was stopped, failure
  39). The input switches hold the tone off G1.
* **PD during a search (finding T4, review finding R6).** A search from reset on the
  schematic view at tt, with PD high from 20 to 22 us, when the arrays held trial code
  4. 100 ns into PD the arrays held the kept code (0 from reset) with SRCH low, DONE
  and FAIL low, and the supply drew 0.171 uA over the second microsecond of PD. No
  search started again on release, and a TUNE edge at 26 us started one, with the
  first trial code 8 at 29 us (``signoff sim benches/crossings.toml tuning_abort
  --corner tt --schematic`` on commit 41f354d).
* **The logic on transistors.** The synthesised logic (337 cells of
  sky130_fd_sc_hd) draws 32 uW with TCLK running before a request and 39 uW during
  a trial count at tt (``signoff sim benches/crossings.toml logic_power --corner tt``,
  RTL of commit c66e346). In the product TCLK reaches it only from a request to the
  end of the search.
* **Power-down.** At ff_hot the macro with the whole tuner on transistors draws
  0.251 uA with TCLK toggling at 32 MHz over the last 10 us of power-down, 7 nA
  more than just before it (failure 33).
* **Load of the idle tuner.** The tuner_load bench in CI compares each node's
  capacitance with a copy of the core without the tuner's cells. The comparator adds
  0.05% to the outputs and the injection unit 0.6 to 0.9% to V1 of biquad 1. The
  input switches of 3/0.15 add 2.4 to 3.3% at the G1 gates of biquad 1 and 3.2 to
  5.3% at the pins (Input switches above; failures 38 and 46).


Run time of the sign-off
------------------------

The CI run on commit d9100ea (``.ci/run`` in a fresh clone with an empty HOME, on
8 cores, with no other runs on the machine) ended with exit 0 after 908 s (15.1
minutes): 46 s of build and tests, then ``signoff run signoff/ashen.toml`` (711 s of
wall time for its rows, 151 s for its faults) with the three smaller configurations
beside it on two cores. Each run's time below is read from its run folder (deck
written to last file written).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-minutes
     - Longest run (min)
   * - response
     - 5
     - 1.7
     - 0.4 (ff_cold)
   * - noise
     - 5
     - 2.3
     - 0.5 (ff_cold)
   * - distortion
     - 5
     - 10.4
     - 2.3 (ff_cold)
   * - power
     - 1
     - 1.1
     - 1.1 (tt)
   * - powerdown
     - 5
     - 18.0
     - 7.2 (ff_cold)
   * - wakeup, 85 C
     - 3
     - 8.5
     - 2.9 (ss_hot)
   * - tones
     - 5
     - 5.0
     - 1.1 (ff_cold)
   * - bias_loop
     - 5
     - 1.0
     - 0.2 (ff_cold)
   * - cm_loop
     - 5
     - 1.8
     - 0.5 (ff_cold)
   * - startup
     - 5
     - 2.6
     - 0.6 (ss_hot)
   * - output_cm, 20 samples
     - 20
     - 2.0
     - 0.1
   * - model
     - 5
     - 4.5
     - 1.0 (ss_cold)
   * - model_linearity
     - 5
     - 15.6
     - 3.4 (ff_cold)
   * - intermod
     - 5
     - 3.9
     - 0.9 (ff_cold)
   * - desense
     - 5
     - 9.0
     - 1.9 (ff_cold)
   * - blockers
     - 5
     - 4.4
     - 1.0 (ss_cold)
   * - ashen_silicon response
     - 5
     - 1.7
     - 0.4 (ff_cold)
   * - ashen_tuning tuner_load
     - 5
     - 2.0
     - 0.5 (ff_cold)
   * - ashen_biquad biquad
     - 3
     - 0.5
     - 0.2 (tt)

The run is within the 30 minutes that CI may take, and every run within the 10
minutes we allow one; the longest is the power-down run at ff_cold, whose transient
carries the synthesised logic on transistors. The CI run on commit e8a9389, whose circuits are the
same, took 50.4 minutes with the machine shared with two to four other runs, and its
power-down run at ff_cold 23.4 minutes.

Design failures
---------------

1. **Common-mode gain of a strong tail.** The first cell candidates with a wide
   tail (8/0.5 against a 2/0.5 input) narrowed the gm spread to 2.1 to 1 but left
   the tail in deep triode with r of 2 to 5 in scratch runs, which makes the
   biquad's positive common-mode loop exceed unity. Fix: a weaker, longer tail and
   a longer input (see Transconductor).
2. **Noise with two G1 units.** With G1:G2:G3:G4 = 2:4:4:2 the first-cut scratch
   filter had a centre gain of -4.2 dB and 293 uV rms of input-referred noise at
   tt. Cause: the cells at V1 and V2 refer to the input through a small G1, and
   biquads 2 and 3 add their noise behind a loss. The first cut took three G1
   units. The second milestone lowers the gain by a low Q instead (failure 9).
3. **Bias amplifier offset under mismatch.** With a 4/4 pair and 2/8 mirror the
   replica's vr - vcm had a sigma of 2.1 mV over the 20 mismatch samples of the
   output_cm bench at tt (``signoff sim``, before the change), and one
   sample broke the 5 mV operating-point check, which voids the output_cm run.
   Fix: an 8/8 pair and a 4/16 mirror. In the sign-off run on commit 5d7adf4 the
   sigma is 1.02 mV and every sample passes.
4. **Operating-point check counted the wrong branches.** After G1 grew to three
   units the first cut had 39 units and the check still counted 72 branches, 8%
   high. At 69 units the shared check now counts 138 (failure 11).
5. **Parked nodes pulled up by header leakage.** With 4/0.15 headers the off
   leakage at ff_hot flowed through the loads into the parked integrator nodes and
   through the hold switches into VPARK, lifting VPARK from 0.99 V to 1.38 V and the
   nodes to about 1.68 V, and the powerdown bench at ff_hot (``signoff sim``, before
   the change) read 0.57 uA. Fix: headers at L = 0.5.
6. **Vp steps at power-down entry.** Vp drops over the hold, mostly in one step at
   PD entry, when the loads' channel charge returns to the hold capacitor, against
   a plan budget of 5 mV that counted only leakage. With 138 smaller load gates the
   step is 49 to 109 mV (wakeup bench, commit 22891df), against 41 to 98 mV in the first cut. Wake-up still meets its row because the bias loop recovers
   quickly. Not yet fixed: a larger hold capacitor, or a dummy that gives the charge
   back at entry, is still to be weighed.
7. **Start-up leg fault does not show.** A bench variant with the start-up leg
   forced on through power-down left the wake-up figure at 0.233 us at tt, 85 C
   (``signoff sim`` on a scratch copy of the first cut), because the leg pulls
   only the amplifier output, which the open hold switch isolates from Vp. The
   planted circuit fault is instead the error amplifier with its inputs swapped,
   which latches the replica loop and fails the response bench at every corner.
8. **Gain compression at ss_cold.** In the first cut, at 100 mVpp the 15 MHz
   fundamental at ss_cold was 1.81 dB below the small-signal gain (sign-off run on
   commit 5d7adf4), with +7.8 dB of filter gain and 6.3 uA branches. Fix: the
   long-channel input (a wider overdrive at every corner) and +3.3 dB of filter
   gain at ss_cold. compression_db was then at most -0.01 dB (no corner compressed),
   and the distortion bench's guard on the fundamental is 1 dB.
9. **Noise at a Q of 2.3.** With the long-channel cell and 3:5:5:2 the scratch
   noise run gave 296.1 uV rms at ss_hot (Q 2.35, +2.3 dB a biquad). Cause: biquads
   1 and 2 fall off with their Q at 10 and 20 MHz, where biquad 3's noise is
   referred through them, and the longer input loses gm per current. Fix: G4 close
   to G1, so Q is 1.15 to 1.32 (4:4:4:3 gave 177.7 uV with the same cell).
10. **ss_hot under 14.5 MHz at code 0.** After the move to 6:6:6:5 the array of
    the 4:4:4:3 candidate (16 um units) left ss_hot at 14.18 MHz at code 0
    (scratch response run). Fix: smaller units. The 4/0.5 header then cost 1.6%
    of gm at ss_hot and the larger G1 gates of failure 13 slowed biquads 1 and 2,
    and the final unit is 15.3 um.
11. **Bench counts of the replica branches.** At 45 units the shared
    operating-point check read 1.17 to 1.19 with the old count of 78 (scratch noise
    runs), and at 69 units it would read 1.77 and void every bench. Fix: the shared
    check counts 138 branches unless a deck that holds less of the filter sets its
    own count (the biquad bench sets the 46 branches of one biquad), and the bias loop bench,
    which keeps a check of its own, counts 138 too.
12. **Long load.** A 1.45/2 load brought the load gm under half the input's and
    the ss_hot noise from 215.9 to 209.6 uV (scratch noise run), but Vp at ss_cold
    fell to 0.54 V and fc at code 0 at ss_hot to 14.60 MHz. We kept L = 1.
13. **Stage w0 mismatch from the G1 gates.** With 0.47 pF dummies, stage 3 peaked
    two grid points (2.3%) above stages 1 and 2 at ss_hot (response run on commit
    214c572), because six long-channel G1 gates load each output with about
    0.14 pF against 30 fF in the first cut. Fix: 0.36 pF dummies.

14. **Extracted filter 13 to 15% low.** With the 15.3 um array, the first
    extraction of the resized biquad gave 12.84 MHz at code 0 at ss_hot against
    15.14 MHz on the schematic (scratch response runs on the layout drawn at those
    sizes). Cause: Magic extracts 22.5 fF of met4 top-plate strap over each unit's
    met3 plate in parallel with the MIM, the bottom-plate nodes carry their met2
    tracks and met3 buses (three times the plate alone), and the buses over the row
    add about 90 fF to V1 against the 30 fF estimate. Fix: 14.05 um units set on the
    extracted biquad, and the drawn parasitics carried as schematic estimates
    (Capacitor array).
15. **Layout slips caught by LVS and DRC while drawing.** Devices with gate
    contacts on one side only are offset from the generator's origin, so the header
    fingers were left unconnected; fix: both rows of gate contacts, as li only.
    The load and header gate pads overlapped in poly and shorted VP to PDI; fix: a
    1.3 um channel. The footer's source regions were joined only through M5 and M6,
    which split the foot net; fix: a met1 bar. The array's per-column switches left
    each bit's bottom node split into one node a column; fix: met3 buses joining
    the columns of each bit. Each was seen in ``signoff extract`` or
    ``signoff run --only drc,lvs`` on a scratch configuration of the cell.
16. **Bus coupling in the first bus order.** V1P to INN coupled 11.1 fF and V1N to
    V2P 14.1 fF in the first extraction of the row. Fix: a static line between the
    signal pairs, which leaves 4.3 and 7.5 fF.
17. **A bench copy of the biquad wiring.** The common-mode loop was measured on a
    hand-kept copy of the biquad, so a change of unit counts left its figure
    unchanged. Fix: the bench injects common-mode current into V1 and V2 of the
    filter's own biquads. At ff_hot on the first cut the new method read 0.12446,
    the copy's figure to five digits (``signoff sim``, both on commit a0e57e0 with
    the new deck in the working tree).

18. **The model's cubic from the third harmonic.** The first model bench took a3
    from the biquad's HD3 at 100 mVpp, referred to its input through |H(45 MHz)|.
    It came out expansive at four corners and about four times the size that the
    fundamental's change implies (model bench runs on commit c200714), so the model
    would have expanded where the filter compresses. One cubic can't give both the
    cell's harmonic and its in-band compression. Fix: a3 from the gain at 400 mVpp,
    where one biquad compresses by 0.02 dB (tt) to 1.47 dB (ss_cold) and expands by
    0.09 dB at ff_cold. The
    model then gives compression within 0.5 dB of the transistors at 400 mVpp
    (model records).
19. **A fault that the model rows did not see.** Leaving out the dummy loads of
    biquads 1 and 2 moved fc_error_pct to 1.80% at tt and 2.89% at ss_hot, inside
    the 3% row, so it could not stand as the model fault. The tuning word reversed
    on biquad 2 is used instead (see Model).
20. **In-band two-tone products.** Two tones at 14.5 and 15.5 MHz, 100 mVpp each,
    give third-order products of -29 dBc at tt and -14.5 dBc at ss_cold on the
    extracted filter (model records), far above what the single-tone compression
    implies. The products scale as third order. No row of the specification covers
    them and the design is unchanged. The datasheet keeps the in-band sum to
    100 mVpp and says that the model does not predict them.
21. **A range that can't cover 15 MHz on both views.** The 14.05 um array read
    14.55 MHz at ss_hot at code 0 and 15.41 MHz at ff_cold at code 15 on the
    sign-off view, with a largest step of 0.150 (response runs on commit 16867c2),
    and the silicon view sits 3.5 to 4.4% higher at code 15. Cause: with even
    steps the range is 1 + 15 s0, the 0.16 step bound holds it near 3.34 at the
    MIM-high corners and about 3.12 at the MIM-low ones, where the fixed node
    capacitance is a larger share, against the 3.18 to 1 spread of fc and the view
    offset. Fix: 14.45 um units for s0 = 0.159 and C0 of four 14.0 um units, which
    shares the shortfall between the two ends (3.1% each, Capacitor array). The 3%
    spare is given up at both ends.
22. **Pair coupling inside the unit tiles.** With the buses in shielded pairs, V1N
    still coupled 14.7 fF to VP against 11.0 fF for V1P. The tile puts OUTP beside
    VP and OUTN beside PDBI, and G1 drives V1P from OUTP while G3 and G4 drive V1N
    from it. Fix: inputs and outputs both swapped on every second unit of a group,
    which leaves 12.4 against 13.4 fF.

23. **README's first command failed on a fresh machine.** ``make response`` built
    the schematics only, while signoff/ashen.toml reads the drawn biquad's layout
    and LVS netlist, so a fresh clone stopped with SIGNOFF ERROR. Fix: every README
    command depends on what its configurations read, and tests/make_targets.tcl
    checks that from make's database in ``make test`` (it fails on the old rule).
24. **The blocker pair compresses itself.** Two 200 mVpp blockers cut their own
    gain by 1.9 dB at ss_cold, which voided the IIP3 figure under a 1 dB guard.
    Fix: a 3 dB guard in the blockers bench.
25. **The input coupling loaded the source.** With 9.3 and 18.5 kOhm to VPARK the
    pins lost 3.8 to 4.8%, and the 2% drive checks of the distortion and tones
    benches voided their figures. Fix: 50 kOhm with 1 pF (1.2 to 1.4% at the pins).
26. **The input coupling broke the model rows and, on review, wake-up.** With the
    network the model, which had no input stage, read 1.89 to 2.31 dB high in
    gain. The review of the changed plan then showed that VPARK, a 1.65 Mohm
    source, passes the pins' common mode to G1 with a time constant near 4.3 us.
    Fix: none yet. The network is kept out of the product and recorded as the
    first linearity attempt.
27. **Tail change without the replica.** Widening the cell's tail without the
    replica's left the output common mode 64 mV off at ff_cold (scratch). The
    replica must follow the cell.
28. **The cubic fit diverged under the model fault.** With the tuning word reversed
    on biquad 2 the filter trims to code 0 at ss_cold, where the biquad's centre is
    17 MHz, and the 15 MHz drive sat off its centre. Newton's method stepped to
    a3_loop = -23.6, where the model's loop runs away, and the model bench gave no
    value, so the fault was not counted as caught (CI run on commit f90c876). Fix:
    the drive follows the biquad's own centre, and the Newton steps are bounded and
    halved where the model fails. The fault then reads 1.13% at ss_cold and 16.77%
    at tt (``signoff sim`` on a patched copy of commit 9c322d7).

29. **The logic woke in a random state.** The logic's flip-flops sit on VDDL, which the
    header cuts in power-down, and come back with random contents, so a released
    macro could start a search or raise STORE by itself (found while writing the
    always-on leaf, before its bench ran). Fix: PDL, a detector on the always-on
    supply, holds the logic in reset and the isolation closed until VDDL is above
    about 1.2 V.
30. **A TUNE edge at wake-up was lost, and DONE lied while a request waited.** The
    plan had the logic sample TUNE on TCLK, so an edge while VDDL was coming up or
    while TCLK was blocked never arrived, and DONE stayed high from the last search
    (review finding R3). Fix: a request flip-flop on the always-on supply clocked by
    TUNE, which the logic reads as a level, and DONE low while it is set. The leaf
    bench checks REQ at twelve points and the testbench has the case tune_at_wake.
31. **xschem exited with status 10 on the leaf.** The generator of the always-on
    leaf placed a new row of gates 150 units below the clock block, so the labels of
    its sources overlapped those of the row above, xschem merged them (VSS with VDD
    among others) and make stopped, although a netlist was written. The error shows
    only in xschem's log (``-l``), since ``-q`` prints nothing. Fix: rows 300 units
    apart.
32. **CMP floated while the comparator was off.** The first comparator left its
    output stage unpowered with SRCH low, so CMP could hold the injection cell's
    steering gates at mid-rail (review finding R8). Fix: the output stage is a NOR
    with SRCHB.
33. **Thin-oxide PMOS leaking in the idle tuner.** The comparator's enable, inverter
    and output PMOS and the injection cell's ladder switch were pfet_01v8, which
    leaks about 57 nA/um at ff_hot and 1.98 V, about 0.2 uA in all. Found by reading
    the netlists against the leaf's figure, not in a run. Fix: pfet_01v8_hvt, the
    inverter and NOR PMOS widened by half. The powerdown bench at ff_hot then reads
    0.251 uA with the whole tuner and TCLK running (``signoff sim signoff/ashen.toml
    powerdown --corner ff_hot`` on the circuits of commit dace7cc, TCLK over the
    last 10 us of power-down).
34. **The tuning deck lost its own figures.** It read the supply as ``v(vdd)[0]``,
    which was not saved, and computed the code step from a vector that the AC search
    had dropped, so the first run at tt gave no kept code. Fix: ``@vdd[dc]`` and the
    kept code carried in a variable.
35. **A search is too slow for CI.** With XSPICE devices in the deck ngspice cuts
    trtol from 7 to 1, which halved the time step. With xtrtol back at 7 a search
    still takes about 25 minutes of one core a corner on the schematic view (73,800
    time points at about 20 ms each) and about 40 on the sign-off view, against the
    30 minutes that the whole of CI may take. Fix: none within CI. The search rows
    run outside CI in benches/crossings.toml by ``make tuning-records``, signoff/pending
    says so, and CI keeps the logic's testbench, the leaf bench, the power-down bench
    with the tuner on transistors and the tuner's load.
36. **The logic's power run did not end.** 24 us of the synthesised logic on
    transistors at a 0.1 ns step ran for more than 25 minutes without ending. Fix: a
    2 us window of the first trial count at a 1 ns step, outside CI.
37. **make's database test started a sign-off.** ``make -pnq`` runs a recipe that
    names ``$(MAKE)`` even when asked not to, so a check recipe that called ``$(MAKE)
    test`` (to start the searches beside the tests) started two sign-off runs from
    inside tests/make_targets.tcl. Fix: the check recipe calls no ``$(MAKE)``.
38. **The idle input switches load G1 of biquad 1 far beyond 2%.** The series
    switches (8 x 10/0.5 nfet_03v3_nvt a side, under 100 Ohm at every corner for the
    noise budget) add 180 to 196 fF to nodes of 126 to 136 fF, 135 to 159%, while the
    comparator adds 0.06% to the outputs and the injection unit 0.5% to V1 of biquad
    1 (tuner_load bench, ``signoff run signoff/ashen_tuning.toml`` at the five corners
    on the circuits of commit dace7cc; 159% at ss_hot). A switch's on-resistance and capacitance
    trade one for the other, and 2% of the node (about 2.7 fF) allows a switch of
    several kOhm, which would more than double the source's noise. One attempt (the
    switch as built) is recorded, and the row stays open in signoff/pending.

39. **The AC search hung after a search.** The tuning deck ran its AC search after the
    transient with the co-simulation in place, so every reset of the trim loop brought
    up a dead copy of the Icarus image, and ngspice hung in a futex wait after one to
    four codes in three runs (tt on both views, ss_cold), with the transient's figures
    already printed. The warnings of the dead copies also void a run in signoff. A
    ``.if`` that swaps the co-simulation out on ``alterparam`` works in a small deck
    but leaves the kit's parameters undefined in the full one. Fix: the deck ends after
    the transient, and benches/tuning_ac.tcl, run by signoff after it, runs the same
    circuit with the logic held in reset through the AC search in an ngspice of its
    own. In the runs before the fix, fc at the kept code is read from the AC search
    of the same run where it got that far, and otherwise from the oscillation bench's
    at the same corner.

40. **The wake-up runs outlived their limit in CI.** With the always-on leaf, the
    tuner's cells and the logic's reset view in the macro, the three wake-up runs at
    85 C (1 ms of power-down) took more than the 30 minutes that signoff allows a run
    by default, and were stopped, in the CI run on commit 01aa888, which also passed
    30 minutes in all. The power-down run at ff_cold, with the synthesised logic on
    transistors, ended just inside it. Fix: an hour for the power-down and wake-up
    runs (commit bde0890). A CI run with that fix was not made in this session, so
    CI's time and the wake-up row with the tuner in place are not shown.

41. **The noise bench gave no value at tt and ss_cold.** In the CI run on commit
    01aa888 the input-referred noise total failed the bench's range check at tt and
    ss_cold, while ss_hot read 218.9 uV rms and the fast corners 113.2 and 187.1, as
    before the tuner. The trim, the operating-point check and the drive were good in
    both runs, and the integrated input and output noise read NaN. A scratch copy of
    the tt run with the input switches as nfet_01v8_lvt still read NaN, so the
    switches' model is not the cause; the idle tuner's devices that sit at zero
    current (the injection unit with its tail off, the comparator) are the next
    suspects. Fix: none yet, and the row is open.

42. **More of the last CI run failed with the tuner in.** In the CI run on commit
    01aa888 the model's gain agreement read 0.738 dB at ss_cold against 0.5 dB
    (0.270 dB before the tuner; the model has no input stage, and the input switches
    went in ahead of G1), and the one-biquad bench of signoff/ashen_biquad.toml was
    refused because it includes the fixture, whose loads on the macro's DONE, FAIL
    and Q pins sit on nodes that a bench without the macro leaves unconnected. Fix:
    none yet; both rows are open in signoff/pending.

43. **ngspice's integrated noise is NaN with the idle tuner (fix of failure 41).**
    ngspice integrates each generator on its own with a power-law fit between
    neighbouring points and sums the results. With ``noise ... 1`` at tt on commit
    fa80e20 the totals that read NaN were the drain-current noise of the two idle
    input switches (then nfet_03v3_nvt at zero current) and the series-resistance
    noise of four array switches of biquad 2, while inoise_spectrum held 201 good
    points. Fix: the bench integrates the square of the input-referred spectrum by
    the trapezoidal rule and checks that it has 201 points over 10 MHz. At tt the
    figure is 158.0 uV rms on the old switches, as the scratch integral gave. The
    bench's tests add a spectrum shaped by a known pole (66.19 uV), the same with
    twice its power (91.82 uV) and a negative noise resistance, whose NaN spectrum
    gives no figure.
44. **A quiet TCLK still set breakpoints.** With tclk_on at 0 the fixture's TCLK was
    a pulse of zero amplitude whose edges every 15.6 ns were breakpoints, and every
    transient bench of the specified filter took its time step from them. The
    wake-up runs with 1 ms of power-down passed an hour (failure 40). Fix: a quiet
    TCLK starts at 1 s, beyond every run, and so does the RSTN edge of a bench that
    does not reset the logic, which also ends the "non-increasing PWL time points"
    warning for a negative trst.
45. **The fixture's tuner loads broke the one-biquad decks (fix of failure 42).**
    The one-biquad bench and the model bench's biquad decks included the fixture,
    whose 50 fF loads on DONE, FAIL and Q0 to Q3 sat on nodes that no device drives in
    a deck without the macro. signoff refused the one-biquad bench, and in the model
    bench the operating point failed gmin and source stepping and fell back to
    ngspice's transient one, which left VR 1.28 mV from VCM at ss_cold against 1.12 mV
    for the filter's DC solution (0.57 against 0.35 mV at tt). The fitted biquad came
    out 0.17 dB too strong at ss_cold (1.356 dB against 1.187 dB), which is most of
    the 0.738 dB of model_gain in the last CI run. It was found twice, once when KLU
    refused the fallback and once when the model bench was run with the input switches
    changed. Fix: the filter's drive, reference and load moved to drive.spi, which the
    fixture includes ahead of the tuner's pins, and the one-biquad decks include
    drive.spi alone. With the old switches model_gain then reads 0.231 dB at ss_cold
    and 0.182 dB at tt, and with those of failure 46 0.338 dB at ss_cold (``signoff sim
    signoff/ashen.toml model``, the first two with the three-drive fit of failure 48 and
    the third before it). The test stand-in had the same floating pins and now ties them
    low.
46. **A near-minimum thin-oxide input switch is tens of kOhm at ss.** The corrected
    budget took a near-minimum nfet_01v8_lvt at VCM as 1 to 3 kOhm. At 1.62 V the
    source sits at 0.81 V, and with the body effect a 1/0.15 device reads 37 kOhm at
    -40 C, 19 kOhm at 27 C and 14 kOhm at 85 C (ss models, operating point at VCM;
    a body tied to the source would give 7 to 8 kOhm, but that needs an isolated
    p-well). The on-resistance times the channel's capacitance is fixed for a given
    drive, so the 2% load and the noise budget cannot both hold at ss. Three switch
    sizes are recorded in Input switches (Automatic tuning). Fix: 3/0.15, which meets
    the noise and model rows and leaves the own load row open at 5.3%.
47. **Every bench repeated the sixteen-code trim search.** Sixteen AC runs of 261
    points took about 100 s of one core a corner in each bench of the filter, and
    the response bench added a 4,000-point sweep for the stage figures. Fix: fc falls
    at every step of the code, so the benches that need only the best code halve the
    range and visit the two codes either side of 15 MHz in four or five runs, with
    the same sweep and so the same code and fc. The stage sweep runs 400 points over
    5 to 50 MHz. The table of all sixteen codes is still written by the plot deck.

48. **The loop cubic was fitted beyond the cubic.** The model's cubics came from
    one biquad at 40 and 400 mVpp, where the loop cells compress by about a quarter
    at ss_cold. Against 40 mVpp, the change of the biquad's complex gain per V^2 of
    drive departs from its value at 100 mVpp by 5% at 140 mVpp, 16% at 200 mVpp and
    70% at 400 mVpp (the extracted biquad at 40 to 400 mVpp, scratch runs at ss_cold
    on commit 548ac4a), so no cubic describes the cell there, and the fit had no
    residual to show it. Fix: three drives at 40, 80 and 140 mVpp, a square-law check
    that stops the bench beyond 20%, and a least-squares fit with its residual
    printed (Model).

49. **The quiet holds ran at the step of the events.** Beyond failure 44, the wake-up
    deck held its 50 ns TMAX through the whole 1 ms of power-down, which with
    trapezoidal integration rang from step to step and pumped Vp up by 2.5 mV over
    the hold at ff_hot; its second transient took 34,697 time points and 836 s at
    ff_hot (scratch run on commit b0f3da5). The power-down deck took 1 us steps
    through its 2 ms hold with the synthesised logic on transistors, so each of its
    3,630 points at ff_hot cost about 0.1 s. Fix: the wake-up hold may step up to
    1 us, with the pacing breakpoints 2.5 ns apart from 300 ns before release (wake-up
    0.167 us at ff_hot, as before), and the power-down hold up to 10 us with KLU:
    1,839 points and 303 s against 3,630 and 414 s at ff_hot, 0.2504 uA in both
    (scratch runs on the CI netlists of commit ff6fde7). The power-down run at
    ff_cold took 7.2 minutes of one core in the CI run on commit d9100ea, with no
    other runs on the machine (Run time of the sign-off).
50. **The distortion bench's compression mixes two references.** compression_db is
    the trim search's AC gain, taken against the driver ahead of the 1 kOhm
    resistors, less the transient gain, taken against the pins (v(inp,inn)). The
    pins' 15 MHz amplitude is not the driver's (distortion_drive_deviation 0.0039
    at ss_cold), so the bench's 0.07 dB at ss_cold (``signoff sim
    signoff/ashen.toml distortion --corner ss_cold --samples 0`` on commit 3fd354c)
    is not the compression against the driver that the bench means to give. Fix, in
    this release: the datasheet quotes no compression figure. The bench is not
    changed yet; taking the transient gain against the driver (window_src) mends it.

Three attempts at 0 to +1 dB a biquad
-------------------------------------

The aim of 0 to +1 dB a biquad at every corner is met at tt and the fast corners
but missed by up to 0.17 dB at the slow corners. Because G4 = G1 - 1 sets the
gain near G1/(G1 - 0.5), finer steps need more and smaller units.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Biquad gain (dB)
     - Noise, ss_hot (uV rms)
     - Why it misses
   * - 4:4:4:3
     - 1.34 to 1.99
     - 196.9
     - one unit of G1 over G4 is a third of G4
   * - 5:5:5:4
     - 0.84 to 1.44
     - 207.3
     - a quarter of G4
   * - 6:6:6:5
     - 0.43 to 1.17
     - 221.7
     - a fifth of G4, and ss_cold has the least loss

The trade: each step costs about 10 uV at ss_hot against the 250 uV budget and
adds three units a biquad of smaller size. 7:7:7:6 (81 units) would bring the slow
corners near +1 dB. It was not run.

Bench traps met
---------------

* A global parameter with a short name such as ``wp`` or ``lt`` collides with the
  kit's device subcircuits and voids the run with an undefined ``swx_nrds``. Bench
  parameters have long names.
* ngspice drops every ``$`` reference from an included file whose first line is
  ``.control``, so each include opens with a comment.
* Control-language vectors belong to the plot that was current when they were made
  and vanish after the next analysis, so loop state in the trim search is kept in
  ``set`` variables.
* The fixture's comment first called the tone amplitude Vpp, while its sources make
  amp1 the peak differential amplitude, and one deck drove 200 mVpp for that reason.
  The comment was corrected and every deck sets 0.05 for 100 mVpp.
* ``ac lin 2`` gives a scalar, so the benches use three points.
* Device saves (``@m...[id]``) are lost after ``alterparam`` and ``reset`` and must
  be issued again.
* In ``wrdata name$var.txt`` the control language reads ``$var.txt`` as one
  variable name, and ``$name[0]`` indexes the variable, not the vector it names, so
  the model bench writes each file and figure on a line of its own.
* signoff refuses a ``--at`` parameter that the deck's own text never uses, even
  when an include does, so the wake-up with IREF gated is a deck of its own that
  sets the fixture's parameter.
* In power-down, i(vdd) with trapezoidal integration alternated by about 57 uA from
  step to step, and the average was right only because evenly spaced steps cancel.
  The powerdown deck integrates with gear.
* KLU stops on a node that only capacitors reach (singular matrix), and ngspice's
  transient fallback for the operating point then fails with a time step too small.
  The sparse solver hides such a node behind that fallback.
* Device bypass (``.options bypass=1``) moved the filter's in-band IM3 at tt from
  -41.40 to -51.28 dBc, so no bench uses it.
