ASHEN datasheet
===============

ASHEN is a sixth-order Gm-C bandpass channel filter macro centred on 15 MHz, on
SKY130 at 1.8 V. It sits between the mixer and the limiter or ADC of a low-IF
receiver in a duty-cycled radio, where it selects the channel and rejects the
image and the 1 MHz neighbourhood. The radio sleeps most of the time, so the filter
powers down to a fraction of a microamp and is back at its noise floor within
0.2 us of release.

Three equal two-integrator-loop biquads are cascaded. Every transconductor is one
low-voltage cell: two nfet_01v8_lvt inputs over two PMOS loads in saturation, with a
pair of triode NMOS in the tail path for common-mode feedback. A replica half-cell
in a loop with a five-transistor amplifier sets the load gate voltage Vp, so that
an input at VDD/2 gives an output at VDD/2. The cell's gm follows size, supply and
process, so the centre frequency is trimmed by a 4-bit binary cap_mim_m3_1 array at
every integrator node. In power-down the cells are cut off by headers and footers
while Vp and every integrator node are held near their operating points.

The technique is that of "A CMOS 15 MHz, 2.6 mW, sixth-order bandpass Gm-C filter"
(Yoo, Jung and Kim, Journal of the Korean Institute of Electronics Engineers, 1997,
in Korean; title given in translation), Sections II and III.

Every figure below names the run that made it. "Extracted" figures come from the
filter with the drawn biquad extracted (capacitance only) and placed three times
and the replica bias from its schematic; "schematic" figures have every block from
its schematic with the drawn parasitics as wire-load estimates; "model" figures
come from the real-number SystemVerilog model.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V nominal, 1.62 to 1.98 V
   * - INP, INN
     - input
     - differential input, common mode VDD/2
   * - OUTP, OUTN
     - output
     - differential bandpass output, common mode VDD/2, up to 0.5 pF a side
   * - IREF
     - input
     - 10 uA reference current, sunk into the macro
   * - PD
     - input
     - power-down, active high, CMOS levels
   * - D0 to D3
     - input
     - tuning code while AUTO is low, D3 is the MSB; a larger code adds capacitance and lowers fc
   * - TCLK
     - input
     - tuner reference clock, 32 MHz nominal; blocked at the pin in power-down and between searches
   * - TUNE
     - input
     - a rising edge asks for a search while AUTO is high, PD low and RSTN high
   * - AUTO
     - input
     - high: the code kept by the tuner drives the arrays; low: D0 to D3 do; hold low
       in this release
   * - RSTN
     - input
     - active-low reset of the tuner, kept code included; aborts a search
   * - DONE
     - output
     - low from reset and from a TUNE edge to the end of the search, high once a search has completed
   * - FAIL
     - output
     - high when the last search found no oscillation or a target beyond the codes' range
   * - Q0 to Q3
     - output
     - the code that drives the arrays, Q3 is the MSB

The SPICE subcircuit is ``ashen VDD VSS INP INN OUTP OUTN IREF PD D0 D1 D2 D3 TCLK
TUNE AUTO RSTN DONE FAIL Q0 Q1 Q2 Q3``. With AUTO low, TCLK quiet and RSTN high the
macro is the specified filter, and every row below is taken that way.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - a trim holds only at the supply where it was made
   * - Temperature
     - -40 to 85 C
     -
   * - Reference current
     - 10 uA
     - from the bench in every run
   * - Source
     - 1 kOhm a side
     - as in every bench
   * - Load
     - at most 0.5 pF a side
     - every bench loads each output with 0.5 pF
   * - Input common mode
     - VDD/2
     - above VDD/2 the gain falls steeply at the slow corners (see Input common mode)
   * - Input amplitude
     - 100 mVpp differential
     -

Performance
-----------

Every row of the specification at the five corners of sign-off, from ``signoff run
signoff/ashen.toml`` (sign-off view, extracted) in the CI run on commit 9c322d7, with the centre frequency on
the silicon view from ``signoff run signoff/ashen_silicon.toml`` in the same run. The
corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with the passives of the same process
corner. Each is trimmed to its best code by the search below. Power is a row at tt
only and the wake-up rows run at 85 C, so their tt, ss_hot and ff_hot columns are
the tt, ss and ff processes at 85 C. The schematic configuration was not run again
on this array.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Centre frequency at the best code, sign-off view (MHz)
     - 13.5 to 16.5
     - 14.48
     - 14.52
     - 14.53
     - 14.81
     - 15.29
   * - Centre frequency at the best code, silicon view (MHz)
     - 14.1 to 15.9 (own)
     - 14.97
     - 14.89
     - 14.88
     - 15.46
     - 14.75
   * - Attenuation of 1 MHz against 15 MHz (dB)
     - at least 40
     - 73.13
     - 75.49
     - 75.43
     - 72.49
     - 72.24
   * - Input-referred noise, 10 to 20 MHz (uV rms)
     - at most 300 (stretch 200)
     - 157.7
     - 151.0
     - 218.7
     - 113.2
     - 187.1
   * - HD3, 100 mVpp at 15 MHz (dBc)
     - at most -40
     - -71.60
     - -54.86
     - -62.75
     - -73.51
     - -75.43
   * - Supply power, enabled (mW)
     - at most 3, tt
     - 2.51
     - tt only
     - tt only
     - tt only
     - tt only
   * - Power-down current (uA)
     - at most 2 (stretch 0.5)
     - 0.197
     - 0.166
     - 0.156
     - 0.253
     - 0.240
   * - Wake-up after 1 ms of power-down at 85 C (us)
     - at most 2
     - 0.167
     - 85 C only
     - 0.200
     - 85 C only
     - 0.167
   * - Two-tone selectivity, 1 and 15 MHz (dB)
     - at least 40
     - 72.77
     - 75.83
     - 75.26
     - 72.22
     - 71.88
   * - Replica loop phase margin (deg)
     - at least 45
     - 69.6
     - 77.6
     - 71.7
     - 67.9
     - 63.9
   * - Common-mode return ratio
     - at most 0.5
     - 0.171
     - 0.023
     - 0.131
     - 0.182
     - 0.308
   * - Start-up after a 100 ns supply ramp (us)
     - at most 10
     - 0.70
     - 0.83
     - 1.01
     - 0.54
     - 0.66
   * - Output common mode minus VDD/2, 20 samples, 3 sigma (mV)
     - reported, tt
     - -24.6
     - tt only
     - tt only
     - tt only
     - tt only

Power at each corner
--------------------

The cell current follows VDD/2, threshold and mobility, since IREF sets only the
bias amplifier. The supply power with a 15 MHz tone, at the trimmed code, from
``signoff sim signoff/ashen.toml power --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` on commit e43e09c (extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Power (mW)
     - 2.51
     - 0.92
     - 1.17
     - 5.31
     - 4.34

The specification holds power at the typical corner only (at most 3 mW). At the fast
corners the filter draws about twice as much.

Response and trim
-----------------

.. image:: ashen_response.png

.. image:: ashen_fc_code.png

Response and fc against code at the five corners on the sign-off view, from
``signoff sim benches/plots.toml plot_ac`` on commit c956167, whose circuits are those
of commit 9c322d7 (``make plots``).

The array steps fc by 5 to 16% a code, finest at the high codes. The trim used by
every bench steps the code from 0 to 15, runs an AC analysis at each, takes fc as
the geometric mean of the -3 dB edges about the peak, and keeps the code whose fc
is nearest 15 MHz. A receiver can run the same search with a tone or a noise
measurement at its output. At tt the search picks code 5 (14.48 MHz on the sign-off view, 14.97 MHz on the silicon view).

Two extraction views of the drawn biquad are kept. The sign-off view is Magic's
extraction, which counts about 17.5 fF of met4 over met3 inside every MIM unit that
the MIM's top plate shields in silicon and its model already holds. The silicon view
is the same netlist without that term (``layout/silicon_view.tcl``). It reads 2 to
4% higher in fc. The array is placed between the two views: at every corner the best
code is within 6% of 15 MHz on both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code, fc, sign-off view (MHz)
     - Code, fc, silicon view (MHz)
     - fc at codes 0 and 15, sign-off view (MHz)
     - Largest step
   * - tt
     - 5, 14.48
     - 5, 14.97
     - 25.33 / 7.83
     - 0.152
   * - ss_cold
     - 1, 14.52
     - 1, 14.89
     - 16.83 / 5.04
     - 0.159
   * - ss_hot
     - 0, 14.53
     - 0, 14.88
     - 14.53 / 4.35
     - 0.159
   * - ff_cold
     - 15, 14.81
     - 15, 15.46
     - 46.18 / 14.81
     - 0.144
   * - ff_hot
     - 7, 15.29
     - 8, 14.75
     - 30.45 / 9.76
     - 0.144

From the CI run on commit 9c322d7 (response bench of signoff/ashen.toml and signoff/ashen_silicon.toml). The largest step is the largest fc(k)/fc(k+1) - 1. The range
falls short of covering 15 MHz with margin at both ends: ss_hot reads 14.53 MHz at
code 0 on the sign-off view and ff_cold 15.46 MHz at code 15 on the silicon view.
A binary array's range is 1 + 15 times its first step, and the first step is held
under 16% so that a nearest-code search stays within 10%. The best code is within
6% at the six crossing corners too (``make crossings``, commit d6baa76).

fc at a fixed code follows supply and temperature, because gm does. At tt and
code 5, the code trimmed at 1.8 V and 27 C:

.. list-table::
   :header-rows: 1

   * - Condition
     - fc at code 5 (MHz)
     - Best code
   * - 1.62 V, 27 C
     - 10.79
     - 2 (14.52 MHz)
   * - 1.8 V, 27 C
     - 14.48
     - 5 (14.48 MHz)
   * - 1.98 V, 27 C
     - 17.85
     - 7 (15.26 MHz)
   * - 1.8 V, -40 C
     - 17.61
     - 7 (15.06 MHz)
   * - 1.8 V, 85 C
     - 12.60
     - 3 (15.18 MHz)

From ``signoff sim signoff/ashen.toml response --corner tt --samples 0`` with
``--at temp=-40,27,85`` on commit 5b37e09 and ``--at vdd=1.62,1.8,1.98`` on commit 9c322d7 (sign-off view). A trim
holds only at the supply and temperature where it was made. Near 1.8 V and 27 C fc
moves by about 1.4% for 10 mV and 0.3% a kelvin, so at 85 C a code trimmed at
27 C is 13% low and at -40 C 22% high, beyond the 10% of the specification. The code must be searched
again after a supply or temperature change, through D0 to D3, since the automatic
tuner does not work in this release.

Mismatch moves fc as well. Over 20 fixed-seed samples at tt on the array before its
resize, fc at code 5 ranged from 14.49 to 15.54 MHz untrimmed, and the three stages'
w0 differed by 1.39% at worst (``make crossings`` on commit 0cd912d). The trim is made on the whole filter, so it takes out the
common part.

Automatic tuning
----------------

The automatic tuner does not work in this release, so AUTO must be held low and the
code set on D0 to D3. With the synthesised logic on transistors a search cannot set
a trial bit, because the always-on leaf's internal code nets lc0 to lc3 are, to
SPICE, its ports LC0 to LC3 (failing at tt). Under device mismatch the relay
oscillation does not start (failing at tt, ss_cold and ff_hot). The searches below
ran the logic in co-simulation, whose bridges overdrive those nets.

The rest of this section describes the tuner as it is designed to work. A rising
edge on TUNE while AUTO is high sets a request flip-flop on the always-on supply,
TCLK reaches the logic, and the search starts. During a search the input switches
open G1 of biquad 1 from INP and INN and tie its gates to VCM, the comparator on
OUTP and OUTN drives the injection cell, and the filter oscillates a little below
its centre frequency. The logic counts the oscillation against TCLK, sets the four
bits on a trial register from 4 us counts, then counts the result and its neighbour
across the target over 16 us each and keeps the nearer. The kept code goes into four
latches on the always-on supply, DONE rises and the input closes again. The arrays
take the trial register only while a search runs, so an aborted search leaves the
last kept code in place.

.. list-table::
   :header-rows: 1

   * - Step
     - What the pins do
   * - reset
     - RSTN low clears the kept code to 0, DONE and FAIL
   * - request
     - TUNE rising while AUTO is high, PD low and RSTN high; DONE falls
   * - search
     - about 56 us at 32 MHz; Q0 to Q3 show the trial codes, the input is open and
       the output carries the oscillation (25 to 30 mVpp differential)
   * - done
     - DONE rises, Q0 to Q3 hold the kept code, FAIL is high if the oscillation was
       missing or the target lies beyond the codes by more than 8%
   * - abort
     - PD, AUTO low or RSTN low end a search at once without TCLK; the kept code
       stays, and the filter is back on its input

A search must not overlap a wake-up or a signal that matters, because the filter's
output is the oscillation for its whole length. TUNE held high asks for one search
only.

A timing plot of a search (``make plots``, doc/plots/tuning.tcl) was not made for this
release: its run on the sign-off view ran past its hour, and the run on the schematic
view was stopped to leave the machine to CI.

The search rows are our own and run outside CI, because one search on transistors
takes 25 to 40 minutes of one core a corner. They come from ``signoff sim
benches/crossings.toml tuning`` at the five corners on the sign-off view (the logic
in d_cosim with Icarus), each followed by the AC search of the filter with AUTO low at
the same corner, on the circuits of commit dace7cc and the logic of commit acece93.
In the first runs the AC search after the search hung or was voided by the
co-simulation's warnings (design failure 39), so fc at tt is read from the
oscillation bench's AC search at the same corner and at ss_cold from the codes that
its own AC search reached. ss_hot ends at code 0 and so skips the neighbour's count.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kept code
     - AC search's code
     - fc at the kept code (MHz)
     - Error (%)
     - Search time (us)
     - Search power (mW)
   * - tt
     - 5
     - 5
     - 14.52
     - 3.2
     - 55.78
     - 0.250
   * - ss_cold
     - 1
     - 1
     - 14.50
     - 3.3
     - 56.16
     - 0.156
   * - ss_hot
     - 0
     - 0
     - 14.52
     - 3.2
     - 39.22
     - 0.161
   * - ff_hot
     - 7
     - 7
     - 15.28
     - 1.9
     - 55.75
     - 0.384

The search at ff_cold on the sign-off view ran past its time limit with the machine
shared by other runs, twice, and is not recorded. The limits are 10% for the error, one code for the
step (aim 0) and 60 us for the search. Search power is the analog cells and the always-on leaf, against a stretch
figure of 0.3 mW. The synthesised logic on transistors adds 0.039 mW at tt during a
trial count (``signoff sim benches/crossings.toml logic_power --corner tt``, RTL of
commit c66e346), so a
search at tt draws about 0.29 mW more than the idle filter. The fast corners draw
0.38 mW, above the stretch figure.

Between searches fc drifts with supply and temperature at a fixed code, about 1.4%
for 10 mV and 0.3% a kelvin near 1.8 V and 27 C. At tt the search at 27 C keeps code
5, which reads 17.61 MHz at -40 C and 12.60 MHz at 85 C (Response and trim), so the
radio should search again after a change of about 30 K or 70 mV.

In power-down the logic's supply is cut by a header and TCLK is blocked at the pin.
At ff_hot, with the whole tuner on transistors and TCLK toggling at 32 MHz through
the last 10 us, the macro draws 0.251 uA, of which TCLK adds 7 nA (``signoff sim
signoff/ashen.toml powerdown --corner ff_hot`` on the circuits of commit dace7cc). With AUTO low and TCLK quiet, the tuner draws no
current and the macro is the specified filter. The idle tuner adds 0.6 to 0.9% to
the capacitance of V1 of biquad 1 and 0.06% to the outputs. Its input switches
(3/0.15 nfet_01v8_lvt a side, in series with the G1 gates of biquad 1) add 2.4 to
3.3% at those gates and 3.2 to 5.3% at the pins, against the 2% that we set for
ourselves, and 1.8% to the input-referred noise at ss_hot (Limits of this release).
The searches above were recorded with the earlier native switches (8 x 10/0.5
nfet_03v3_nvt a side), which sit open during a search, and have not been repeated on
the present ones.

Wake-up
-------

.. image:: ashen_wakeup.png

The wake-up at 85 C on the tt process, at the code trimmed at 85 C (code 3), from
``signoff sim benches/plots.toml plot_wakeup --corner tt --at temp=85`` on commit
c956167, whose circuits are those of commit 9c322d7 (extracted). The filter runs enabled, spends 1 ms in power-down with the input
at VDD/2, and is released with a 100 mVpp 15 MHz tone that started 200 ns earlier.
The output amplitude is within 1 dB of its steady state 0.167 us after release. The
output common mode dips by about 165 mV in the first 10 ns and is back within 30 mV
after 0.026 us. Vp drifts from 0.871 V to 0.805 V during the hold, is back near
0.87 V within about 0.05 us of release and settles over the next 0.5 us, which the
signal does not wait for.

At 85 C the wake-up is 0.167 us on the tt process, 0.200 us on ss and 0.167 us on ff (the CI run on commit 9c322d7), against the specification's 2 us. Since
every node is parked near its operating point, the wake-up is set by the filter's
own envelope time constant, about 40 ns a biquad.

The macro sinks IREF in power-down as well: the bias amplifier's mirror input is a
diode-connected NMOS with no switch, so 10 uA flows from the reference while PD is
high, although the amplifier's tail is off. The power-down row excludes it, as the
specification asks. A system can cut its reference with PD. With IREF switched off
by PD and back at release with the same 1 ns edge, the wake-up at 85 C on the tt
process is 0.167 us and Vp is 0.806 V before release, the same as with IREF on
(``signoff sim benches/crossings.toml wakeup_gated --corner tt --samples 0 --at
temp=85`` on the circuits of commit 16867c2, code 3). The reference must be back
within a few tens of nanoseconds of release for that to hold, since the bias loop
restarts from it; a slower reference was not run.

Noise
-----

.. image:: ashen_noise.png

Input-referred noise density at the five corners, each at its trimmed code, from
``signoff sim benches/plots.toml plot_noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
on commit c956167 (extracted). At the centre of the band the density is about 30 to
60 nV/sqrt(Hz) (read from the plot), lowest at ff_cold and highest at ss_hot.
Outside the band the filter's gain falls and the input-referred density rises. Integrated from 10 to 20 MHz the
noise is 113.2 uV rms at ff_cold, 157.7 at tt and 218.7 at ss_hot (the CI run on
commit 9c322d7), against the
specification's 300 uV rms (stretch 200 uV rms, missed at ss_hot). The 1 kOhm
sources give about 18 uV rms of it.

Linearity
---------

The specification's single tone is 100 mVpp at 15 MHz, and its HD3 row reads the
third harmonic at 45 MHz, which the filter itself removes. In-band products and
blockers set the usable level, and three rows of our own hold them at the five
corners on the sign-off view (extracted):

.. list-table::
   :header-rows: 1

   * - Row
     - Stimulus
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - In-band IM3 (dBc)
     - 14.5 and 15.5 MHz, 50 mVpp each
     - at most -30
     - -41.38
     - -25.66
     - -34.67
     - -45.24
     - -50.12
   * - Desensitisation (dB)
     - 20 mVpp at 15 MHz beside 300 mVpp at 1 MHz
     - at most 1
     - 0.52
     - 3.1
     - 0.98
     - 0.33
     - 0.17
   * - Out-of-band IIP3 (dBV peak)
     - 27 and 39 MHz, 200 mVpp each, product at 15 MHz
     - reported
     - -1.26
     - -7.5
     - -3.45
     - 0.24
     - 2.55

From the CI run on commit 9c322d7. The IM3 figure is the larger of the two products (13.5 and 16.5 MHz),
each against its neighbouring tone at the output. IIP3 is the blockers' intercept
referred to the input by the filter's own 15 MHz gain.

Both limits are missed at ss_cold, where the cells run about 4 uA a branch in
moderate inversion. Each unit distorts as a differential pair: its loads and the
tail's common-mode feedback hold the summed current, so the tail node moves and both
sides lose overdrive. In band, about 85% of the products come from the loop cells
(G2, G3 and G4), most from biquads 2 and 3, where the swing is largest. A 1 MHz
blocker compresses G1 of biquad 1, and G3 of biquad 1 as well, since the biquad's
second integrator node carries the whole blocker. The only lever found is more
current, which the power row does not allow. An input high-pass ahead of G1 met the
desense row (0.29 dB at ss_cold) but is not in this release, because the pins'
common mode reaches G1 through the high-impedance park divider. The design notes
record the three attempts on each row.

IM3 against the level of each tone and desensitisation against the blocker level,
at tt and ss_cold (``make linearity`` on commit c956167, whose circuits are those of commit 9c322d7, extracted):

.. list-table::
   :header-rows: 1

   * - Level a tone (mVpp)
     - IM3, tt (dBc)
     - IM3, ss_cold (dBc)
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
     - -14.80 (tones 1.02 dB compressed)

.. list-table::
   :header-rows: 1

   * - Blocker (mVpp)
     - Desense, tt (dB)
     - Desense, ss_cold (dB)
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

IM3 grows by 2 dB for each dB of level, so at ss_cold the products reach -30 dBc at
about 40 mVpp a tone. Keep the in-band sum below that at the slow and cold
corners, and blockers at 1 MHz below about 180 mVpp where a loss of 1 dB
matters. With the specification's single 100 mVpp tone HD3 is at most -54.86 dBc
(the CI run on commit 9c322d7).

.. image:: ashen_compression.png

The compression curves above come from the model with its loop cubic, from ``make
records`` (model records), which ends each curve where the model's cubics turn over.
In the same records two in-band tones of 100 mVpp each give products within 1.1 dB of
the transistor spot checks at every corner (-13.8 against -14.8 dBc at ss_cold).

Input common mode
-----------------

The filter is built to take its input at VDD/2, the output common mode of a
previous ASHEN or of a mixer biased the same way. The input cells' tails are set by
the input common mode, so gain moves with it. Gain at 15 MHz at the trimmed code,
with the input common mode stepped about VDD/2 (``signoff sim
benches/crossings.toml input_cm --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`` on commit e43e09c, extracted):

.. list-table::
   :header-rows: 1

   * - Offset from VDD/2 (mV)
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_cold (dB)
     - ff_hot (dB)
   * - -200
     - -1.50
     - -5.42
     - -2.24
     - -1.04
     - -1.17
   * - -100
     - 1.02
     - 0.96
     - 1.26
     - 0.95
     - 0.42
   * - -50
     - 1.84
     - 2.49
     - 2.31
     - 1.63
     - 0.99
   * - 0
     - 2.43
     - 3.29
     - 3.03
     - 2.12
     - 1.43
   * - 100
     - 3.08
     - 3.80
     - 3.74
     - 2.69
     - 1.96
   * - 300
     - 3.31
     - 4.07
     - 3.94
     - 2.93
     - 2.02

This table was measured before the tuner's input switches were added. With them, at
the slow corners the gain falls by far more than 1 dB above VDD/2, because the idle
switches lose their overdrive, and at VDD/2 + 300 mV at ss_cold the filter passes no
signal (failing). Drive the input at VDD/2.

Layout
------

.. image:: ashen_biquad_layout.png

One biquad with its two capacitor arrays and hold switches is drawn (``make
layout``). It is 498.2 um wide and 167.2 um high, 0.083 mm2 (ashen_biquad.area_um2
= 83277 from ``signoff run signoff/ashen_biquad.toml`` in the CI run on commit
9c322d7), clean in the DRC of KLayout and Magic and matched in LVS. The whole macro
has not been drawn. Our estimate is three biquads (0.250 mm2), the replica bias with
its 4 pF hold capacitor and amplifier (about 0.005 mm2), the VPARK and VCM dividers
(about 0.018 mm2 of res_high_po) and 10% for the wiring between them, about
0.30 mm2.

Model
-----

The real-number SystemVerilog model (model/) has the macro's pins in real and logic
form: inp, inn, outp, outn, pd and d[3:0]. Each of its three biquads is the
two-integrator loop of the circuit, with the input cell's cubic a3 and a cubic
a3_loop on every loop cell, integrated by the trapezoidal rule at 1 ns with the step
pre-warped at w0. Its small-signal response is the lossy bandpass with w0, Q, centre
gain and the transmission zero. The parameters come from a file per corner and code,
written by the model bench from the extracted biquad at the filter's trimmed code:
the linear part from an AC fit, the two cubics by least squares from the biquad's
complex gain at 40, 80 and 140 mVpp. At other codes w0 scales by the capacitance ratio, with Q and gain
held. In power-down the outputs sit at the common mode and the biquads restart from
rest at release, so the model's wake-up is the filter's envelope alone. It builds
warning-free in Icarus (``iverilog -g2012``) and Verilator.

Agreement with the extracted filter, from the CI run on commit 9c322d7. The IM3 and desensitisation of the
model are predictions: nothing is fitted to the two-tone or blocker runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gain error (dB, at most 0.5)
     - fc error (%, at most 3)
     - IM3, model / filter (dBc)
     - IM3 error (dB, at most 3)
     - Desense, model / filter (dB)
     - Gain and fc error at code 0
     - Gain and fc error at code 15
   * - tt
     - 5
     - 0.180
     - 0.477
     - -40.51 / -41.38
     - 0.87
     - 0.63 / 0.52
     - 0.464 dB, 0.208%
     - 0.319 dB, 0.247%
   * - ss_cold
     - 1
     - 0.228
     - 0.986
     - -25.21 / -25.66
     - 0.45
     - 3.13 / 3.10
     - 0.005 dB, 0.738%
     - 0.709 dB, 0.750%
   * - ss_hot
     - 0
     - 0.270
     - 1.120
     - -33.93 / -34.67
     - 0.74
     - 1.18 / 0.98
     - 0.270 dB, 1.120%
     - 0.964 dB, 1.148%
   * - ff_cold
     - 15
     - 0.115
     - 0.152
     - -44.52 / -45.24
     - 0.72
     - 0.39 / 0.33
     - 0.766 dB, 0.041%
     - 0.115 dB, 0.152%
   * - ff_hot
     - 7
     - 0.140
     - 0.269
     - -49.38 / -50.12
     - 0.74
     - 0.22 / 0.17
     - 0.551 dB, 0.069%
     - 0.215 dB, 0.126%

Use it for the response, the tuning, the envelope, and in-band products and blockers
up to the levels of the linearity rows. Each cubic turns over at 1/sqrt(3 |a3|),
0.19 V at ss_cold, and beyond that the model runs away, so it says nothing about
overload. At codes 0 and 15 its gain errs by up to
0.96 dB, since it holds Q and gain from the trimmed code; we have not traced
which part of the filter moves them.

Limits of this release
----------------------

* The automatic tuner does not work in this release, so AUTO must be held low and
  the code set on D0 to D3. With the synthesised logic on transistors a search
  cannot set a trial bit, because the always-on leaf's internal code nets lc0 to lc3
  are, to SPICE, its ports LC0 to LC3 (failing at tt). Under device mismatch the
  relay oscillation does not start (failing at tt, ss_cold and ff_hot). The searches
  in Automatic tuning ran the logic in co-simulation, whose bridges overdrive those
  nets.
* In-band IM3 of two 50 mVpp tones misses -30 dBc at ss_cold (-25.86 dBc), and a
  300 mVpp blocker at 1 MHz costs 3.74 dB there and 1.01 dB at ss_hot against 1 dB.
  Both are rows of our own, beyond the specification, and stay on the pending list
  with three attempts each in the design notes. The input switches of this release
  add about 0.6 dB of the loss at ss_cold.
* The array's range misses covering 15 MHz with 3% to spare at both ends, since its
  first step is held under 16% (Response and trim). The best code is within 6% at
  every corner on both views.
* The noise stretch row (200 uV rms) is missed at ss_hot, with 218.7 uV rms
  extracted.
* Each biquad's gain is +0.45 to +1.18 dB against the plan's 0 to +1 dB, above it at
  the slow corners. Three attempts are recorded in the design notes.
* The three stages' w0 can differ by up to 1.39% under mismatch, above the 1% the
  plan kept for stage mismatch, and stage 3 peaks 0.9 to 2.0% above stages 1 and 2
  at tt and the slow corners, since the MIM dummies of stages 1 and 2 follow the MIM
  corner and the 0.5 pF bench load does not.
* A code holds only at its own supply and temperature, so the radio must run a search
  after a change, through D0 to D3, since the automatic tuner does not work in this
  release.
* The automatic tuner's search rows run outside CI, because a search takes 25 to 40
  minutes of one core a corner. On the sign-off view they were met at tt, ss_cold,
  ss_hot and ff_hot and at three of the six crossings. The searches at ff_cold and at
  the other three crossings ran past their time limits and are not recorded.
* The idle tuner's input switches add up to 5.3% to the capacitance at the pins and
  3.3% at the G1 gates of biquad 1, against our own figure of 2%. A thin-oxide switch
  at VCM and 1.62 V cannot meet that figure and the noise budget together, and the
  locked rows decide its size (three attempts in the design notes).
* Search power at the fast corners is 0.38 mW against a stretch figure of 0.3 mW.
* With the tuner in place, the CI run on commit e8a9389 met every row of the
  specification at every corner (README, Results), but the Performance table above
  is still that of commit 9c322d7. The noise figure is now the integral of the
  input-referred spectrum, 222.6 uV rms at ss_hot.
* On the schematic view at tt the search keeps code 6 against the AC search's 5 on
  that view, while the sign-off view keeps 5. The cause is not traced.
