Design notes
============

These notes record how the cell, the biquad and the capacitor array are sized for
the second milestone, the five-corner figures on the schematic, and each design
failure met so far with its cause and fix. Figures named "scratch" come from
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
five-corner table), 3.26 to 1 in gm/C.

Biquad
------

The ratio G1:G2:G3:G4 is 6:6:6:5 units. The centre gain is about G1/(G4 + losses)
and Q about sqrt(G2 G3)/(G4 + losses), and with gm/gout near 45 the losses come to
about 0.5 unit. Q is 1.15 to 1.32 and the gain +0.43 to +1.17 dB a biquad (five-corner table).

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

Each side of an array is C0 of four units plus 1, 2, 4 and 8 switched units of
15.3 um square cap_mim_m3_1 (0.48 pF at tt). With about 0.7 pF of cell and wire
parasitics the bottom step is 18% and codes 0 to 15 span 3.6 to 1. The top plate is
the signal node. The array is a grid of 19 equal units a side, so C0 needs no plate
of its own size.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Note
   * - unit Cu
     - 15.3 x 15.3 um cap_mim_m3_1
     - 0.48 pF at tt
   * - C0
     - 4 units
     - bottom plate on VSS
   * - bits 0 to 3
     - 1, 2, 4, 8 units
     - bottom plate switched to VSS
   * - switches
     - nfet_01v8, L = 0.15, 3 um a unit (3/1, 6/2, 12/4, 24/8 as W/nf)
     - about 38 ohm for 8Cu at ss_cold (scratch op deck), w Ron C 0.015 at 15 MHz with the MIM high
   * - bottom-plate parasitic
     - 5.56 fF a switched unit, one capacitor a bit node
     - left out of the LVS netlist

The bottom plate of a switched unit is its met3 plate, 0.14 um larger than the MIM
on each side (15.58 um square). Magic's sky130A extraction rules give 12.37 aF/um2
and 40.99 aF/um for met3 to substrate, so one plate carries
15.58^2 x 12.37 + 4 x 15.58 x 40.99 aF = 5.56 fF. While its switch is off it adds
that capacitance, in series with the unit, to the node.

We placed the slow corners first, because their steps are the coarsest. ss_hot
sits at code 0 (15.14 MHz) and ss_cold at code 1 (14.79 MHz), and ff_cold lands at
code 14 (14.64 MHz) with code 15 at 13.95 MHz to spare. Every corner's best code is
within 4.4% of 15 MHz on the schematic (tt is the farthest, at 15.66 MHz).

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

Five-corner table
-----------------

Every figure is from ``signoff sim signoff/ashen.toml BENCH --corner C --samples 0``
on commit 22891df (schematic netlists), with the bench named in each column.
output_cm was run with its 20 fixed-seed samples. Unit gm, branch current and Vp are
those of the replica input device and the Vp line. Q and gain are each biquad's
stage-to-stage transfer at the trimmed code, peak on a 200-point-a-decade grid,
given as the range over the three biquads.

Trim and stages (response bench):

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
   * - tt
     - 4
     - 15.66
     - 26.70
     - 7.36
     - 75.2
     - 9.78
     - 0.809
     - 1.21 to 1.22
     - 0.76 to 0.87
     - 2.42
   * - ss_cold
     - 1
     - 14.79
     - 17.48
     - 4.71
     - 53.8
     - 3.98
     - 0.668
     - 1.28 to 1.30
     - 1.08 to 1.17
     - 3.33
   * - ss_hot
     - 0
     - 15.14
     - 15.14
     - 4.07
     - 46.5
     - 5.08
     - 0.772
     - 1.30 to 1.32
     - 1.02 to 1.13
     - 3.2
   * - ff_cold
     - 14
     - 14.64
     - 49.27
     - 13.95
     - 126.8
     - 18.71
     - 0.832
     - 1.15 to 1.15
     - 0.67 to 0.76
     - 2.11
   * - ff_hot
     - 7
     - 14.94
     - 32.69
     - 9.24
     - 83.4
     - 15.37
     - 0.973
     - 1.15 to 1.16
     - 0.43 to 0.54
     - 1.45

Rows (the bench is named in each heading):

.. list-table::
   :header-rows: 1

   * - Corner
     - compression_db (distortion)
     - HD3, dBc (distortion)
     - Noise, uV rms (noise)
     - Power-down, uA (powerdown)
     - Return ratio (cm_loop)
     - Selectivity, dB (tones)
     - Start-up, us (startup)
   * - tt
     - -0.06
     - -64.34
     - 165.3
     - 0.197
     - 0.170
     - 74.52
     - 0
   * - ss_cold
     - -0.02
     - -53.4
     - 151.3
     - 0.166
     - 0.022
     - 76.20
     - 0
   * - ss_hot
     - -0.05
     - -59.36
     - 221.7
     - 0.156
     - 0.129
     - 76.46
     - 0
   * - ff_cold
     - -0.01
     - -75.52
     - 112.3
     - 0.253
     - 0.181
     - 71.74
     - 0
   * - ff_hot
     - -0.01
     - -77.83
     - 183.2
     - 0.240
     - 0.309
     - 71.20
     - 0

Power at tt (power bench): 2.47 mW. Output common mode at tt (output_cm bench,
20 samples, 3 sigma): -25.3 (samples from -25.3 to +12.1) mV.

Wake-up at 85 C (wakeup bench; it runs at 85 C at each process corner), with Vp
before power-down and before release:

.. list-table::
   :header-rows: 1

   * - Process at 85 C
     - Wake-up (us)
     - Vp before power-down (V)
     - Vp before release (V)
   * - tt
     - 0.167
     - 0.871
     - 0.787
   * - ss
     - 0.183
     - 0.772
     - 0.723
   * - ff
     - 0.133
     - 0.973
     - 0.864

The bias loop bench of the project still checks the supply current against 78
replica branches, so at 69 units it reads a ratio near 1.77 and fails its
operating-point check. Its phase margin was taken with a scratch copy of that
deck with the count set to 138 (``signoff sim`` of a scratch configuration naming
only that copy, commit 22891df):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Unity gain (MHz)
     - Vp (V)
   * - tt
     - 67.9
     - 0.89
     - 0.809
   * - ss_cold
     - 76.5
     - 0.62
     - 0.668
   * - ss_hot
     - 70.3
     - 0.67
     - 0.772
   * - ff_cold
     - 66.0
     - 1.17
     - 0.832
   * - ff_hot
     - 61.9
     - 1.08
     - 0.973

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
   planted fault for this review finding needs another target.
8. **Gain compression at ss_cold.** In the first cut, at 100 mVpp the 15 MHz
   fundamental at ss_cold was 1.81 dB below the small-signal gain (sign-off run on
   commit 5d7adf4), with +7.8 dB of filter gain and 6.3 uA branches. Fix: the
   long-channel input (a wider overdrive at every corner) and +3.3 dB of filter
   gain at ss_cold. compression_db is now at most -0.01 dB (no corner compresses), and the
   distortion bench's guard on the fundamental is 1 dB.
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
    runs), and at 69 units it would read 1.77 and void every bench. Fixed in the
    shared check (138 branches). The bias loop bench keeps its
    own count of 78 and fails its operating-point check until it is updated.
12. **Long load.** A 1.45/2 load brought the load gm under half the input's and
    the ss_hot noise from 215.9 to 209.6 uV (scratch noise run), but Vp at ss_cold
    fell to 0.54 V and fc at code 0 at ss_hot to 14.60 MHz. We kept L = 1.
13. **Stage w0 mismatch from the G1 gates.** With 0.47 pF dummies, stage 3 peaked
    two grid points (2.3%) above stages 1 and 2 at ss_hot (response run on commit
    214c572), because six long-channel G1 gates load each output with about
    0.14 pF against 30 fF in the first cut. Fix: 0.36 pF dummies.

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
* In power-down, i(vdd) with trapezoidal integration alternated by about 57 uA from
  step to step, and the average was right only because evenly spaced steps cancel.
  The powerdown deck integrates with gear.
