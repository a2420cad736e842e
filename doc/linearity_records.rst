Linearity records
=================

These tables come from the two ``signoff sim`` commands of ``make linearity`` run on
commit 8f0083f, whose circuits are those of this commit, with the extracted biquad and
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
     - -69.29
     - -53.43
   * - 20
     - -57.10
     - -41.37
   * - 50
     - -41.08
     - -25.48
   * - 100
     - -28.87
     - -14.55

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
     - 0.27
   * - 200
     - 0.20
     - 1.23
   * - 300
     - 0.49
     - 3.08
   * - 500
     - 1.74
     - 7.96

The row desense asks for at most 1 dB at 300 mVpp, which ss_cold misses. The loss
grows with the square of the blocker up to about 300 mVpp and faster beyond it.
