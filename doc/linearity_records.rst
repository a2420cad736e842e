Linearity records
=================

These tables come from the two ``signoff sim`` commands of ``make linearity`` run on
commit c956167 (the circuits of commit 9c322d7, after the array was resized), with the extracted biquad and
the filter at its trimmed code, one fixed-seed mismatch sample a corner. Levels
are differential peak to peak at the filter input, driven through 1 kOhm a side.

In-band intermodulation
-----------------------

Two tones at 14.5 and 15.5 MHz. The figure is the larger third-order product (13.5 or
16.5 MHz) against its neighbouring tone at the output.

.. list-table::
   :header-rows: 1

   * - Level a tone (mVpp)
     - tt (dBc)
     - ss_cold (dBc)
   * - 10
     - -69.58
     - -53.56
   * - 20
     - -57.40
     - -41.51
   * - 50
     - -41.38
     - -25.66
   * - 100
     - -29.26
     - -14.80, no row figure

At 100 mVpp a tone at ss_cold the upper tone comes out 1.02 dB below the AC gain,
beyond the bench's 1 dB guard, so the row prints its failing value. The product
read from the same run is given.

The row im3_inband asks for at most -30 dBc at 50 mVpp a tone, which ss_cold misses.

Desensitisation
---------------

A 20 mVpp wanted tone at 15 MHz beside a blocker at 1 MHz. The figure is the drop of
the 15 MHz gain against a run without the blocker in the same deck.

.. list-table::
   :header-rows: 1

   * - Blocker (mVpp)
     - tt (dB)
     - ss_cold (dB)
   * - 100
     - 0.05
     - 0.28
   * - 200
     - 0.21
     - 1.24
   * - 300
     - 0.52
     - 3.10
   * - 500
     - 1.80
     - 7.97

The row desense asks for at most 1 dB at 300 mVpp, which ss_cold misses. The loss
grows with the square of the blocker up to about 300 mVpp and faster beyond it.
