* TRIM SEARCH
* Steps the code 0 to 15, measures fc from each AC run and leaves the circuit at the
* code whose fc is nearest 15 MHz. Sets trim_ok, trim_code, trim_fc_mhz,
* trim_centre_db (gain at fc), trim_gain_1mhz_db and trim_gain_15mhz_db.
.control
save outp outn
set trim_ok = 1
set trim_code = -1
set trim_distance_best = 1e99

* A deck may name one code in trim_watch, whose fc is then kept in trim_watch_fc.
if $?trim_watch eq 0
  set trim_watch = -1
end
set trim_watch_fc = 0

foreach trim_step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $trim_step
  reset

  * An AC run that fails leaves an empty plot current, so every preset below stays at
  * its failing value.
  setplot new
  ac dec 100 500k 200meg
  let trim_readback = -1
  let trim_flo = 0
  let trim_fhi = 0
  let trim_peak = -1000
  let trim_fpeak = 0
  let trim_gfc = -1000
  let trim_g1 = -1000
  let trim_g15 = -1000

  * CODE READBACK
  let trim_readback = (@vd0[dc] + 2*@vd1[dc] + 4*@vd2[dc] + 8*@vd3[dc])/@vdd[dc]

  * PEAK AND -3 DB EDGES
  let trim_gain = db(v(outp) - v(outn))
  meas ac trim_peak max trim_gain > /dev/null
  meas ac trim_fpeak max_at trim_gain > /dev/null
  let trim_level = trim_peak - 3
  meas ac trim_flo when trim_gain=$&trim_level cross=last to=$&trim_fpeak > /dev/null
  meas ac trim_fhi when trim_gain=$&trim_level cross=1 from=$&trim_fpeak > /dev/null
  let trim_fc = sqrt(trim_flo*trim_fhi)
  meas ac trim_gfc find trim_gain at=$&trim_fc > /dev/null
  meas ac trim_g1 find trim_gain at=1e6 > /dev/null
  meas ac trim_g15 find trim_gain at=15e6 > /dev/null

  let trim_valid = trim_fc gt 0 and trim_gfc gt -900 and trim_g1 gt -900 and trim_g15 gt -900 and abs(trim_readback - $trim_step) lt 0.01
  if trim_valid
    let trim_mhz = floor(trim_fc/1e2 + 0.5)/1e4
    echo "trim_fc_code$trim_step = $&trim_mhz"
    if $trim_step eq $trim_watch
      set trim_watch_fc = "$&trim_fc"
    end
  else
    set trim_ok = 0
    echo "trim_failed_code = $trim_step"
  end
  let trim_distance = abs(trim_fc - 15e6)
  if trim_valid and trim_distance lt $trim_distance_best
    set trim_distance_best = "$&trim_distance"
    set trim_code = $trim_step
    let trim_mhz = floor(trim_fc/1e4 + 0.5)/1e2
    set trim_fc_mhz = "$&trim_mhz"
    let trim_mhz = floor(trim_gfc*100 + 0.5)/100
    set trim_centre_db = "$&trim_mhz"
    set trim_gain_1mhz_db = "$&trim_g1"
    set trim_gain_15mhz_db = "$&trim_g15"
  end
end

* LEAVE THE BEST CODE SET
if $trim_code lt 0
  set trim_ok = 0
  set trim_code = 0
end
alterparam code = $trim_code
reset
echo "trim_code = $trim_code"
.endc
