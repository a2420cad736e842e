Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only
the specification and the plan. Each finding below was shown with a failing case,
and the plan was changed before design started. The last column names the bench or
run that now covers the finding. Unless a row says otherwise, the bench runs in CI
at the five corners of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - gm/C spreads about 3.3 to 3.9 to 1 over the corners because the cell
       current follows VDD/2, threshold and mobility, not IREF. With the typical
       corner at code 8 of a 3.25 to 1 array, fc stays at 18 to 20 MHz at
       ff_cold with code 15.
     - serious
     - Typical corner placed near the geometric middle of the array (code 5),
       Cu/C0 near 0.19, 1% kept for stage mismatch, input overdrive chosen to
       narrow the cell's spread.
     - response bench (center_frequency row), which prints the chosen code at
       every corner
   * - 2
     - With pfet_01v8 loads Vp falls to about 0.3 V at ss_cold, below the reach
       of a five-transistor amplifier whose inputs sit at 0.81 V.
     - serious
     - Loads and replica load on pfet_01v8_lvt. Vp tabulated at every corner.
     - bias_loop and startup benches at ss_cold; Vp table in the design notes
   * - 3
     - In power-down the start-up leg sees a floating VR and discharges the held
       Vp line, so release starts with every load fully on.
     - serious
     - Start-up leg gated off by PDI, VR parked at VPARK, hold capacitor sized
       for the charge.
     - wakeup bench, which prints Vp before power-down and before release
   * - 4
     - Benches that pass a dead filter: a reference taken from the end of the run
       under test, a first crossing on a ringing common mode, HD3 of a railed
       output.
     - serious
     - References from an enabled run, an operating-point check in every deck
       that forces a failing figure, settling as the last exit from the window,
       fundamental checked against the AC gain.
     - every bench, through the shared operating-point check
   * - 5
     - A 15 MHz tone through 1 ms of hold, or TMAX left at TSTEP, needs 0.5 to
       1 M time points and runs past the CI time.
     - serious
     - Input held at VCM during the hold, tone started 200 ns before release,
       TMAX of 50 ns in the hold with breakpoints at the PD edges.
     - wakeup bench run time in the CI log
   * - 6
     - With +2.5 dB a biquad the output reaches about 240 mVpp and HD3 at
       ss_cold comes to -36 to -42 dBc.
     - serious
     - Gain per biquad kept low and noise bought with current and ratio instead.
     - distortion bench at ss_cold
   * - 7
     - With IREF sunk from the bench's VDD the power-down current reads about
       10.5 uA, and cutting IREF in PD leaves an ideal source open.
     - serious (definition)
     - IREF from its own bench supply, only the VDD pin measured, VPARK divider
       sized at the lowest sheet resistance.
     - powerdown bench
   * - 8
     - The w0 formula missed the (g1 + gm4) g2 term, the 2:3:3:1 ratio gives Q
       of 1.46 to 1.90, and biquad 3 dominates the 10 to 20 MHz noise.
     - minor
     - Formulas corrected and the ratio chosen from them with the measured
       gm/gds.
     - noise bench; per-biquad Q and gain in the design notes
   * - 9
     - A series footer raises the common-mode gain r instead of lowering it, and
       the biquad's common-mode return ratio is 3r^2/(6 + r) for 2:3:3:1, not
       r^2.
     - minor
     - Tail on nfet_01v8, footer drop under 10 mV, return ratio computed with
       the real unit counts.
     - cm_loop bench
   * - 10
     - Using VCM as VPARK: 20 nA of leakage imbalance moves a 1.65 Mohm
       Thevenin source by 33 mV, which the replica copies onto every output
       common mode after release.
     - minor
     - Separate VCM divider, on only while enabled; VPARK from its own
       high-impedance divider.
     - wakeup bench (common mode within 30 mV); output_cm bench
   * - 11
     - The VPARK divider's area (about 23,000 squares of res_high_po) was missing
       from the budget.
     - minor
     - Added to the area budget.
     - none needed

Review of the first cut
-----------------------

A second round was held on the landed first cut, by a reviewer who read its
netlists, benches and notes and ran single benches at single corners. The findings
below were each shown with a failing case. No limit was eased. Unless a row says
otherwise, the covering bench runs in CI at the five corners on the extracted
biquad.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_hot sat at code 0 with 13.78 MHz, and the array's drawn bottom plates
       would take it under 13.5 MHz. The low codes were 14 to 17% apart.
     - serious
     - Longer input and tail channels narrow the gm spread from 3.04 to 2.73
       to 1. The array was re-centred on the extracted biquad (14.05 um units),
       and the schematic carries the drawn array and wire parasitics as
       estimates.
     - response bench, fc printed at every code; ss_hot reads 14.55 MHz at
       code 0 and ff_cold 15.41 MHz at code 15 extracted
   * - R2
     - At ss_cold the 100 mVpp fundamental fell 1.81 dB under the AC gain, with
       +7.8 dB of filter gain and 6.3 uA branches.
     - serious
     - Filter gain of +1.5 to +3.3 dB (6:6:6:5 at a Q near 1.2) and a wider
       input overdrive. The distortion bench prints compression_db, and its
       guard on the fundamental is 1 dB.
     - distortion bench (compression_db); stand-in cases of the compression
       figure and of the 1 dB guard in tests/cases
   * - R3
     - The cm_loop bench simulated a hand-kept copy of the biquad wiring, so a
       change of unit counts left its figure unchanged.
     - serious
     - The bench now measures the filter's own three biquads. A common-mode
       current into V1 gives G2's transfer and one into V2 gives G3's with G4's
       local loop, and their product is the return ratio. At ff_hot on the first
       cut this read 0.12446, the copy's figure to five digits.
     - cm_loop bench on the extracted biquad; stand-in cases with the largest
       return ratio in each of the three biquads
   * - R4
     - In power-down i(vdd) rang by 57 uA a step under trapezoidal integration,
       and three L = 0.15 PMOS leaked 0.33 uA.
     - minor
     - Gear integration in the powerdown deck, L = 0.5 on the VCM divider switch
       and the PD buffer's PMOS.
     - powerdown bench, at most 0.253 uA (ff_cold)
   * - R5
     - The start-up figure was 0 us at every corner, since the loop settled
       inside the 10 us ramp.
     - minor
     - 100 ns supply ramp in the bench; a 1 ms ramp runs outside CI.
     - startup bench (0.54 to 1.01 us); ``make crossings`` for the 1 ms ramp
   * - R6
     - Vp steps down 40 to 107 mV at PD entry and wake-up was 0.2 to 0.65 us.
     - note
     - None needed.
     - wakeup bench, which prints Vp before power-down and before release
   * - R7
     - fc at a fixed code follows the supply, so a trim holds only at the
       supply where it was made.
     - note
     - Recorded in the design notes from ``make crossings``; the datasheet is
       to state it.
     - ``make crossings`` (outside CI)
