* TRIM SEARCH
* Steps the code 0 to 15, measures fc from each AC run and leaves the circuit at the
* code whose fc is nearest 15 MHz. Sets trim_ok, trim_code, trim_fc_mhz,
* trim_centre_db (gain at fc), trim_gain_1mhz_db and trim_gain_15mhz_db.
* A deck that needs only the best code sets trim_bisect to 1 in a .control block ahead
* of this file. fc falls at every step of the code, so the best code is one of the two
* either side of 15 MHz, and halving the range visits both in four or five AC runs
* instead of sixteen. Only the visited codes print trim_fc_codeN. With trim_ends at 1
* as well, codes 0 and 15 are visited first.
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

if $?trim_bisect eq 0
  set trim_bisect = 0
end
if $?trim_ends eq 0
  set trim_ends = 0
end
set trim_lo = -1
set trim_hi = 16
set trim_step = 0
set trim_count = 0
set trim_more = 1
while $trim_more eq 1
  if $trim_bisect eq 1
    let trim_next = floor(($trim_lo + $trim_hi)/2)
    if $trim_ends eq 1 and $trim_count lt 2
      let trim_next = 15*$trim_count
    end
    set trim_step = "$&trim_next"
  end
  let trim_counted = $trim_count + 1
  set trim_count = "$&trim_counted"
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

  * NEXT CODE
  * A failed run counts as below 15 MHz, and trim_ok is already 0.
  if trim_valid and trim_fc ge 15e6
    if $trim_step gt $trim_lo
      set trim_lo = $trim_step
    end
  else
    if $trim_step lt $trim_hi
      set trim_hi = $trim_step
    end
  end
  if $trim_bisect eq 1
    let trim_gap = $trim_hi - $trim_lo
    if $trim_ends eq 1 and $trim_count lt 2
      let trim_gap = 2
    end
  else
    let trim_gap = 16 - $trim_step
    let trim_next = $trim_step + 1
    set trim_step = "$&trim_next"
  end
  set trim_more = 0
  if trim_gap gt 1
    set trim_more = 1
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
