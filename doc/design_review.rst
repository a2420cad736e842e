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

Review of milestones 2 and 3
----------------------------

A third round read the signed-off design of milestones 2 and 3 (netlists, leaves,
benches, layout scripts, the extracted biquad and the documents) and ran stress
benches on the sign-off view. Each finding below was shown with a failing case. No
limit was eased. Unless a row says otherwise, the covering bench runs in CI at the
five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Magic counts about 19 fF of met4 over met3 inside every MIM footprint,
       which the MIM model already holds, so the signed-off fc sat 3 to 5% below
       silicon and ff_cold at code 15 read about 16.15 MHz in silicon.
     - serious
     - Two views. layout/silicon_view.tcl makes the silicon view from Magic's
       netlist, removing only that term (17.4 to 17.5 fF a unit, from the kit's
       Magic coefficients), and its test matches Magic's own extraction of the
       same plates without the MIM within 0.01%. The array was resized (14.45 um
       units, C0 of four 14.0 um units) and the CT and CF estimates dropped.
     - response bench on both views: signoff/ashen.toml and
       signoff/ashen_silicon.toml, with the 6% rows trim_margin and
       silicon_trim_margin; tests/silicon_view.tcl; the response bench at the
       six crossing corners on both views (commit d6baa76, outside CI)
   * - S2
     - The HD3 row reads 45 MHz, which the filter removes, so it never saw the
       in-band products (two 50 mVpp tones: -42 dBc at tt, -27 dBc at ss_cold),
       and the model missed them by 15 to 36 dB.
     - serious
     - Own row im3_inband_dbc (at most -30 dBc) with its bench. The model gained a
       cubic on its loop cells, fitted from one biquad at two drives, and its IM3
       is held to the filter's without refitting. Three attempts at ss_cold are
       recorded; the row stays pending.
     - intermod bench (im3_inband row), model_linearity bench (model_im3 row);
       ``make linearity`` for IM3 against tone level (outside CI)
   * - S3
     - A 300 mVpp blocker at 1 MHz cut the 15 MHz gain by 3.1 dB at ss_cold.
       Two 200 mVpp blockers at 27 and 39 MHz gave their 15 MHz product at
       -25 dBc of one blocker at ss_cold.
     - serious
     - Own rows desense_db (at most 1 dB) and iip3_oob_dbv (reported). Three
       attempts at ss_cold are recorded. An input high-pass ahead of G1 of
       biquad 1 met the desense row but was held back after its own review
       (below), so the row stays pending.
     - desense and blockers benches; model_linearity bench (model_desense,
       reported); ``make linearity`` for desense against blocker level
   * - S4
     - ``make response`` stopped with SIGNOFF ERROR in a fresh clone, since it
       built the schematics but not the layout and LVS netlist that
       signoff/ashen.toml reads.
     - serious
     - Every README command depends on what its configurations read.
     - tests/make_targets.tcl in ``make test`` (it reads make's database for
       each make command of the README and fails on an input that the command
       does not build, and catches the old rule in a case of its own); each
       README command run once in a fresh clone
   * - S5
     - A trim holds only at its own temperature: at tt code 5 reads 18.0 MHz at
       -40 C and 12.9 MHz at 85 C.
     - serious
     - The datasheet states fc against temperature at a fixed code beside
       supply. The automatic tuning mode follows in the next milestone.
     - response bench at tt at -40, 27 and 85 C (commit 5b37e09, outside CI,
       now part of ``make crossings``); datasheet
   * - S6
     - The row's 0.48 um met1 rails were fed from one end (about 12 mV at tt and
       23 mV at ff_cold by hand), and the bus order coupled OUTN to VP by 28.0 fF
       against 12.5 fF for OUTP and INP 14.6 fF against 2.4 fF for INN.
     - minor
     - 0.96 um rails pinned at both row ends, each bus pair between VSS shields,
       every second unit of a group with inputs and outputs swapped, a dummy
       unit at each row end. The pairs now see 12.4 against 13.4 fF (V1 to VP)
       and 2.3 against 2.4 fF (input to VP).
     - extracted biquad (signoff/ashen_biquad.toml, DRC and LVS); coupling read
       from ``signoff extract``
   * - S7
     - IREF keeps flowing in power-down and no run woke the filter with it
       gated; the model was compared at the trimmed code only; two layout
       comments were stale.
     - minor
     - A datasheet note on IREF in power-down and a wake-up run with IREF cut
       by PD (0.167 us at tt, 85 C, the same as with IREF on); model agreement
       at codes 0 and 15 reported; comments mended.
     - benches/wakeup_gated.sp through ``make crossings`` (outside CI); model
       bench (model_gain_code0 and the three rows like it, reported)
   * - T6
     - A model cubic fitted to the two-tone and checked on it would be circular.
     - minor
     - The cubics are fitted on single tones of one biquad at 40 and 400 mVpp
       (magnitude and phase of the fundamental) and then checked on the filter's
       two-tone IM3 and desense.
     - model_linearity bench

Review of the input coupling
----------------------------

The first linearity attempt put a high-pass between the pins and G1 of biquad 1: per
side a 1 pF MIM in series and 50 kOhm of res_high_po from the G1 gates to VPARK. That
changes the blocks, so the changed plan was reviewed by one fresh reviewer who read
the specification and the plan only and worked the cases by hand, with no simulation.
The network met the desense row (0.29 dB at ss_cold, extracted) but is not in the
product, for the first two findings below. It stays recorded as attempt 1 in the
design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The network's in-band loss (1.4 to 1.7 dB) raises the input-referred
       noise by as much. By hand ss_hot comes to about 297 uV rms against
       300 uV, and to 301 uV with the resistor 20% low. The extracted run gave
       267.6 uV at ss_hot.
     - serious
     - Not adopted. A network with a larger MIM (about 2 pF) loses 0.8 dB but
       rejects the blocker 4 dB less.
     - noise bench; recorded with attempt 1
   * - N2
     - VPARK is a 1.65 Mohm source with no decoupling, so the common mode of the
       pins reaches the G1 gates with a time constant of about 4.3 us. A driver
       that sits at 0 V through power-down and returns to VDD/2 at release leaves
       the gates 0.5 V high 2 us later, which fails wake-up. The benches hold the
       driver at VDD/2 throughout, so they cannot see it.
     - serious
     - Not adopted. A network would need an input bias of its own (about
       100 kOhm Thevenin, on while enabled) and a wake-up case with the pins held
       low through power-down.
     - none; the network is not in the product
   * - N3
     - The 50 kOhm load leaves the pin drive 1.5% low at 15 MHz against the
       benches' 2% check, which a resistor 13% low would cross.
     - minor
     - Size the resistor for 50 kOhm at its low corner.
     - none; the network is not in the product
   * - N4
     - The plan counted the gate load of six G1 units without the Miller part,
       the resistor's parasitic or the tuning switches.
     - note
     - State the load and recompute from an AC run of the network in the filter.
     - none; the network is not in the product

Review of the automatic tuning
------------------------------

Milestone 5 adds the tuner of the plan's automatic tuning section. Findings T1 to T6
came from the review of the plan and changed it before design. The cells, the logic
and the benches then changed the plan once more (the TUNE request kept in the
always-on leaf, TCLK gated to a search, the order of the enables), and that changed
plan went to one fresh reviewer with the specification only. That reviewer read it
and worked the cases by hand, with no simulation, and gave findings R1 to R8. Rows
say where a case is a record outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The oscillation's offset from fc is larger and wider than budgeted:
       comparator delay, each biquad's zero, hysteresis and amplitude each move it.
     - serious
     - Offset measured on the sign-off view at the five corners and six crossings
       against the AC search's fc at the same code. Its five-corner mean (-2.84%)
       is in the logic's target, and every corner lies within +-1.5% of it.
     - oscillation bench, ``make tuning-records`` (outside CI); table in the design
       notes (Automatic tuning)
   * - T2
     - The final step fails at the end codes (code 0 never counted, 15 wrapping
       to 0, the farther code kept at a wide step).
     - serious
     - The long count is made on whichever of result and neighbour is not yet
       counted, clamped to 0 to 15, and FAIL is set for a target beyond the range
       by more than the margin.
     - tuner_logic bench: cases at and beyond codes 0 and 15 at every corner's fc
       table
   * - T3
     - A live input steers the search: 30 mV in band pulls the loop by more than a
       code step.
     - serious
     - Series switches open G1 of biquad 1 from INP and INN during a search and
       tie its gates to VCM.
     - tuning bench with a 30 mV tone, ``make tuning-records`` (outside CI)
   * - T4
     - An abort keeps a trial code, needs TCLK and leaves the analog biased.
     - serious
     - Trial register apart from the kept code, asynchronous abort on PD, AUTO and
       RSTN, watchdog for a stopped TCLK or a dead oscillator.
     - tuner_logic bench (aborts, TCLK stopping, dead oscillator); tuning_abort
       record (outside CI)
   * - T5
     - The logic leaks about 1 uA at ff_hot in PD and a running TCLK adds about
       40 uA.
     - serious
     - Header on the logic's supply, TCLK blocked at the pin, the code in latches on
       the always-on supply behind isolation.
     - powerdown bench with the synthesised logic on transistors and TCLK toggling
       through PD
   * - T6
     - A count read mid-carry can jump by 16, a search cannot fit in a wake-up, and
       a model cubic checked on its own fit is circular.
     - minor
     - The count is read once stopped, behind a returned flag. Searches never run
       inside a wake-up, and the drift between searches is given in the datasheet.
     - tuner_logic bench (counts at 4 and 50 MHz); datasheet (Automatic tuning)
   * - R1
     - The comparator's offset and hysteresis are a large part of the output
       amplitude, which the plan put near 17 mVpp, and move the switching points.
     - serious
     - Three resistor-loaded preamplifier stages with no positive feedback ahead of
       the output stage, and dV set for 25 to 30 mVpp at the output. The measured
       offset spread is within the budget at every corner and crossing. A mismatch
       run of the oscillation bench was not made.
     - oscillation bench, ``make tuning-records`` (outside CI)
   * - R2
     - PD or AUTO falling while STORE is high can write a half-formed code into the
       always-on latches.
     - serious
     - The store enables take PD and AUTO directly and close within two gate delays,
       ahead of the logic's asynchronous reset. A window of under a nanosecond
       remains, in which a latch may take the new code whole or keep the old one.
     - tuner_keep bench (AUTO falling in a search); no case times an edge inside
       the window
   * - R3
     - A TUNE edge while the logic's supply is still coming up is lost, and DONE
       stays high from the last search while a new request waits.
     - serious
     - A request flip-flop on the always-on supply, clocked by TUNE and cleared by
       SRCH, AUTO low, PD and RSTN. The logic starts on its level, and DONE is low
       while it is set.
     - tuner_keep bench (REQ checks); tuner_logic case tune_at_wake
   * - R4
     - The count enable's handshake between the TCLK and comparator domains biases
       a long count by about +0.27 counts.
     - minor
     - Left in: it is 0.1% of a 233-count window, well inside the resolution.
     - none
   * - R5
     - The tuning bench's AC search runs after a transient whose Icarus image can
       run only once, so every later analysis warns of a co-simulator with no
       ports.
     - note
     - The AC search is run with AUTO low, where the logic's outputs are isolated by
       the always-on leaf, so the dead co-simulator does not reach the filter.
     - tuning bench
   * - R6
     - Nothing showed that the analog cells are off after a search aborted by PD.
     - serious
     - Abort switches SRCH low through the isolation at once.
     - tuning_abort record (outside CI); powerdown bench after a reset with AUTO
       high
   * - R7
     - The budgets left out a running TCLK between searches, the leaf's own
       leakage and the logic's power while searching.
     - serious
     - TCLK reaches the logic only from a request to the end of a search. The leaf's
       leakage and the logic's power on transistors are measured.
     - tuner_keep bench, powerdown bench, logic_power record (outside CI)
   * - R8
     - CMP floats while the comparator is off and can hold the injection cell's
       steering gates at mid-rail.
     - serious
     - The comparator's output stage is a NOR with SRCHB that holds CMP low while
       SRCH is low.
     - tuner_load bench (idle_cmp row, at most 50 mV at five corners in CI)

Review of milestones 4 and 5
----------------------------

Two fresh reviewers read the design at commit fa80e20 (the tuner's leaves, the top
level, the logic, the tuning, oscillation, load, noise and wake-up benches, the
silicon-view script and its test, the linearity benches and the model's loop
cubic) and ran cases outside the project. Findings U1 to U4 and U9 to U13 are
mended in milestone 6 and listed here. U5 to U8 and U14 (the comparator's offset,
the search's time step, the search power and bias, the clock load on CMP, the
always-on leaf's row, the logic's reset test and flow) belong to milestone 7 and
stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Locked rows that had been met (noise, wakeup, model_gain, the one-biquad
       row) were listed in signoff/pending, so CI ended green on SIGNOFF OPEN.
     - serious
     - Each row mended (U2, U3, U4, U13 and design notes failure 45). signoff/pending
       lists no locked row.
     - CI run, every locked row met with a value at every corner
   * - U2
     - The noise total is NaN at tt and ss_cold while the spectrum holds no NaN:
       ngspice's per-generator power-law integral overflows for generators near
       zero.
     - serious
     - The bench integrates the square of inoise_spectrum by the trapezoidal rule
       and checks its points and span (design notes failure 43).
     - noise bench at five corners; tests noise_shaped, noise_shaped_double and
       noise_garbled in tests/run.tcl
   * - U3
     - The input switches load G1 of biquad 1 by 135 to 159% and move model_gain
       to 0.738 dB; a native switch conducts with its gate low when the pins sit at
       VSS.
     - serious
     - 3/0.15 nfet_01v8_lvt a side. The load row and the noise aim cannot both be
       met by a thin-oxide switch at ss (design notes failure 46 and Input
       switches), so the size follows the locked rows: noise 222.6 uV rms at ss_hot
       (+1.8%), model_gain 0.338 dB at ss_cold. tuner_load reads 5.3% and stays open
       with three attempts. Searches with the pins at the rails are milestone 7's.
     - noise and model benches at five corners; tuner_load at five corners
       (signoff/ashen_tuning.toml, open)
   * - U4
     - The fixture's quiet TCLK is a zero-amplitude pulse whose edges are
       breakpoints, so the wake-up runs pass an hour.
     - serious
     - A quiet TCLK and an unused RSTN edge start at 1 s (design notes failure 44).
       The power-down, wake-up and start-up benches were timed and trimmed with
       signoff's default run limit.
     - wakeup, powerdown and startup at their corners in CI; time table in the
       design notes (Run time of the sign-off)
   * - U9
     - The linearity benches do not check their drive, so half the tone level
       passes the IM3 row and a 150 mVpp blocker passes desense.
     - minor
     - Each bench reads every tone at the driver ahead of the 1 kOhm resistors and
       prints its ratio to the figure's definition, held within 2% by own rows. At
       ss_cold half the tone level gives -37.66 dBc with drive ratios of 0.4999, and
       a 150 mVpp blocker 0.66 dB with a ratio of 0.500, both failing.
     - intermod, desense and blockers at five corners; tests intermod_half_drive,
       desense_half_blocker, intermod_no_driver and the unequal-drive cases
   * - U10
     - The silicon-view test holds the removed capacitance to 5%, which cannot see a
       missing shield stop, a swapped net or an under-removal of 0.86 fF.
     - minor
     - 0.5% of Magic's bare plates a pair and on the remainder, plate pairs at
       least 20% apart, a met4 strip of another net 0.3 um off a plate, and every
       check repeated on a netlist with renamed nets. Copies of the script with each
       of the three faults fail it.
     - tests/silicon_view.tcl (19 cases)
   * - U11
     - The model's loop cubic is fitted from two drives, the larger at about 24%
       compression at ss_cold, with no residual.
     - minor
     - Three drives at 40, 80 and 140 mVpp, the largest where the change per V^2
       departs from that at 100 mVpp by 5% at ss_cold (16% at 200 and 70% at 400
       mVpp). a3 and a3_loop are fitted by least squares with the largest miss
       printed, and the bench stops where the change per V^2 at 140 mVpp departs
       from that at 80 mVpp by more than 20% (design notes failure 48).
     - model and model_linearity benches at five corners; tests of the fit in
       tests/fit.tcl (synthetic cubic, square-law departure, factor of 2, garbled
       table) and the model_cubic_fit case of tests/model.tcl
   * - U12
     - CI takes 83 minutes; every bench repeats the sixteen-code trim search.
     - serious
     - The trim search halves the code range where only the best code is needed
       (design notes failures 47 and 49), KLU in the filter's decks, coarser steps
       through the quiet holds, make check with the small configurations beside
       the filter's. The CI run on commit d9100ea took 15.1 minutes with no run
       over 10 (50.4 minutes on commit e8a9389, on a shared machine).
     - CI run; time table in the design notes (Run time of the sign-off)
   * - U13
     - signoff/ashen_biquad.toml errors because the one-biquad bench includes the
       fixture's loads on the macro's tuner pins; a negative trst gives a
       non-increasing PWL.
     - serious
     - The filter's drive moved to drive.spi, which the one-biquad decks include
       alone; the RSTN source has no repeated time (design notes failures 44 and
       45).
     - signoff/ashen_biquad.toml

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - README and datasheet claimed an input common-mode range, a compression
       figure and a working tuner that the circuit with its input switches and
       always-on leaf does not have.
     - serious
     - Claims narrowed or withdrawn.
     - none: documents only
