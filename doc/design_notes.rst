Design notes
============

These notes record how the first cut was sized, the five-corner figures that the
second milestone starts from, and each design failure met so far with its cause
and fix. Figures named "scratch" come from characterisation decks run while sizing
(unit cell or filter with an ideal Vp source); those decks are not kept in the
project. Every other figure names the sign-off run that made it.

Transconductor
--------------

Each branch is a common-source nfet_01v8_lvt over a pfet_01v8_lvt load, and the two
tail devices are nfet_01v8 in parallel with their gates on OUTP and OUTN. The cell
current is not set by IREF. With its inputs and outputs at VDD/2 the stack of input
and tail sets it, so gm spreads with VDD/2, threshold and mobility.

The sizing is a trade between that spread and the common-mode gain r (gds/gm of the
tail). A strong tail and a weak input give the input a large overdrive, and velocity
saturation then flattens gm at the fast corners. In scratch sweeps of the unit cell
the ratio of gm at ff_cold to gm at ss_cold fell from 3.6 to 2.1 that way, but the
tail went deep into triode and r rose above 4, which puts the biquad's common-mode
return ratio near 1. We kept r below 0.8 at ff_hot and took the widest input
overdrive that allows:

* input 2.5/0.5 lvt, load 1.6/1 lvt, tail 2/1 nfet_01v8
* scratch result, with the MIM corner included: gm/C spread of 3.81 to 1 between
  ff_cold and ss_hot, r of 0.25 to 0.70
* load gm under a third of the input gm at tt, gm/gout about 45

The header (pfet_01v8 8/0.5) and footer (nfet_01v8 4/0.15) cut the cell in
power-down. The footer drops under 5 mV. The header's long channel is there for its
off leakage (see failure 5 below).

Biquad
------

The ratio G1:G2:G3:G4 is 3:4:4:2. With gm/gout near 45 the loss of the cells adds
little to the damping, so Q (1.65 to 1.94 over the corners) is set mostly by the
ratio of G4 to G2 and G3, and it tracks well. The centre gain is +1.5 to +2.6 dB a
biquad, above the plan's aim of 0 to +1 dB, because three G1 units rather than two
cut the input-referred noise by more than half (failure 2). The cost is a larger
swing in biquad 3, and HD3 at ss_cold is -45.4 dBc against -40.

Biquads 1 and 2 carry 0.47 pF MIM dummies on their outputs, so all three stages see
the same load. In the sign-off run their peak frequencies agree to the 1.2%
resolution of the AC grid at every corner.

Capacitor array
---------------

Each side of an array is C0 of five units plus 1, 2, 4 and 8 switched units of
20.1 um square cap_mim_m3_1 (0.82 pF). With about 0.25 pF of cell parasitics Cu/C0
is near 0.19, so the 16 codes span 3.8 to 1, the most that keeps the bottom step's
half-step error under 9%. The switches are nfet_01v8 at L = 0.15, scaled with their
capacitors, with w Ron C under 0.02 at 15 MHz.

The measured spread fills the whole array. Both slow corners sit at code 0 and ss_hot
lands at 13.78 MHz, 2% inside the limit, while ff_cold needs code 14. The array is to
be resized, and the spread narrowed in the cell if it can be, before layout.

Replica bias
------------

The replica is one side of the unit with the same devices, and a header and footer
of half the unit's width. A five-transistor amplifier (lvt 8/8 pair on vr and vcm,
lvt 4/16 mirror, 5 uA tail mirrored from IREF) drives Vp through a 4/0.15 hold
switch onto a 4 pF MIM hold capacitor, which with the 78 load gates is the loop's
dominant pole. The start-up leg pulls the amplifier output low while vr is far below
vcm and is gated off in power-down. VCM comes from a res_high_po divider of about
5.6 uA at tt in a scratch run that is on only while enabled; VPARK from a 7.8 Mohm divider that stays on.

The replica loop's gain is measured with two AC current injections, at the amplifier
output and at vr, combined as T = -Z12 Z21/(Z11 Z22). A series voltage injection
would need a break inside the cell, which the product does not have. On a scratch
copy of the cell with a real break (scratch run at one corner, 83.40 against 83.38
degrees), the method agreed with a full double injection to 0.02 degrees.

Five-corner table
-----------------

From the response bench of ``signoff run signoff/ashen.toml`` on commit 5d7adf4
(schematic netlists). Unit gm and branch current are those of the replica input
device. Q and gain are each biquad's stage-to-stage transfer at the trimmed code,
peak on a 200-point-a-decade grid. Q and gain of the three biquads agree within 0.03
and 0.06 dB, so one column is given for biquads 1 to 3.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - fc (MHz)
     - Unit gm (uS)
     - Branch current (uA)
     - Vp (V)
     - Biquad Q
     - Biquad gain (dB)
     - Filter gain (dB)
   * - tt
     - 4
     - 15.73
     - 195.4
     - 17.07
     - 0.696
     - 1.77
     - 2.06 to 2.09
     - 6.19
   * - ss_cold
     - 0
     - 14.43
     - 115.7
     - 6.31
     - 0.619
     - 1.92 to 1.94
     - 2.60 to 2.63
     - 7.82
   * - ss_hot
     - 0
     - 13.78
     - 110.4
     - 8.29
     - 0.693
     - 1.89 to 1.91
     - 2.46 to 2.49
     - 7.41
   * - ff_cold
     - 14
     - 14.84
     - 336.0
     - 33.94
     - 0.690
     - 1.71 to 1.72
     - 1.94 to 1.97
     - 5.84
   * - ff_hot
     - 8
     - 15.25
     - 237.7
     - 28.40
     - 0.795
     - 1.65 to 1.66
     - 1.50 to 1.53
     - 4.53

The same run gives Vp before power-down and before release in the wakeup bench, at
85 C: 0.743 and 0.672 V at tt, 0.693 and 0.653 V at ss_hot, 0.795 and 0.697 V at
ff_hot.

Design failures
---------------

1. **Common-mode gain of a strong tail.** The first cell candidates with a wide
   tail (8/0.5 against a 2/0.5 input) narrowed the gm spread to 2.1 to 1 but left
   the tail in deep triode with r of 2 to 5 in scratch runs, which makes the
   biquad's positive common-mode loop exceed unity. Fix: a weaker, longer tail and
   a wider input, r under 0.8, at the cost of a 3.8 to 1 spread.
2. **Noise with two G1 units.** With G1:G2:G3:G4 = 2:4:4:2 the scratch filter had a
   centre gain of -4.2 dB and 293 uV rms of input-referred noise at tt, against a
   limit of 300 uV. Cause: the cells at V1 and V2 refer to the input through a small
   G1, and biquads 2 and 3 add their noise behind a loss. Fix: three G1 units. The
   sign-off run reads 135.5 uV at tt and 180.7 uV at ss_hot.
3. **Bias amplifier offset under mismatch.** With a 4/4 pair and 2/8 mirror the
   replica's vr - vcm had a sigma of 2.1 mV over the 20 mismatch samples of the
   output_cm bench at tt (``signoff sim``, before the change), and one
   sample broke the 5 mV operating-point check, which voids the output_cm run.
   Fix: an 8/8 pair and a 4/16 mirror. In the sign-off run on commit 5d7adf4 the
   sigma is 1.02 mV and every sample passes.
4. **Operating-point check counted 72 branches.** After G1 grew to three units the
   filter has 39 units, 78 branches, so the current check read 8% high. Fixed in
   the shared check.
5. **Parked nodes pulled up by header leakage.** With 4/0.15 headers the off
   leakage at ff_hot flowed through the loads into the parked integrator nodes and
   through the hold switches into VPARK, lifting VPARK from 0.99 V to 1.38 V and the
   nodes to about 1.68 V, and the powerdown bench at ff_hot (``signoff sim``, before
   the change) read 0.57 uA. Fix: headers of
   8/0.5. The power-down current is now 0.469 uA at ff_hot.
6. **Vp steps at power-down entry.** Vp drops 41 to 98 mV over the hold, mostly in
   one step at PD entry, when the loads' channel charge returns to the hold
   capacitor, against a plan budget of 5 mV that counted only leakage (about 0.7 mV in a scratch leakage run at ff_hot,
   over 1 ms). Wake-up still meets its row (0.65 us at worst) because the bias loop
   recovers within about 0.25 us (scratch run at ff_hot). Not yet fixed: a larger hold capacitor, or a
   dummy that gives the charge back at entry, is to be weighed in the second
   milestone.
7. **Start-up leg fault does not show.** A bench variant with the start-up leg
   forced on through power-down left the wake-up figure at 0.233 us at tt, 85 C
   (``signoff sim`` on a scratch copy of the project), because the
   leg pulls only the amplifier output, which the open hold switch isolates from Vp.
   The planted fault for this review finding needs another target.
8. **Gain compression at ss_cold.** At 100 mVpp the 15 MHz fundamental at ss_cold
   is 1.81 dB below the small-signal gain in the sign-off run on commit 5d7adf4,
   close to the distortion bench's 2 dB agreement check, while at tt it is 0.59 dB
   above. Not yet fixed. It comes with
   the higher gain of failure 2 and the 6.3 uA branch current at ss_cold.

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
