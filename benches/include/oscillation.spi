* RELAY OSCILLATION
* Runs after the trim search, which leaves the best code set with SEARCH low. Measures
* fc again at that code, then closes the loop and times the comparator over a window
* of 20 periods after osc_settle.
.control
set osc_settle = 1.5u
set osc_end = 3.1u
let osc_vdd = @vdd[dc]
let osc_half = osc_vdd/2
set osc_vdd = "$&osc_vdd"
set osc_half = "$&osc_half"

* FC AT THE KEPT CODE
setplot new
ac dec 200 1meg 100meg
let osc_gain = db(v(outp) - v(outn))
meas ac osc_peak max osc_gain > /dev/null
meas ac osc_fpeak max_at osc_gain > /dev/null
let osc_level = osc_peak - 3
meas ac osc_flo when osc_gain=$&osc_level cross=last to=$&osc_fpeak > /dev/null
meas ac osc_fhi when osc_gain=$&osc_level cross=1 from=$&osc_fpeak > /dev/null
let osc_fc = sqrt(osc_flo*osc_fhi)
set osc_fc = "$&osc_fc"

* LOOP CLOSED
alterparam search = 1
reset
save outp outn cmp vdd#branch
setplot new
tran 0.05n $osc_end 0 0.1n
let osc_diff = v(outp) - v(outn)
let osc_power = -i(vdd)*$osc_vdd
meas tran osc_idle_w avg osc_power from=100n to=190n
meas tran osc_run_w avg osc_power from=$osc_settle to=$osc_end
meas tran osc_max max osc_diff from=$osc_settle to=$osc_end
meas tran osc_min min osc_diff from=$osc_settle to=$osc_end

* Periods and delays are taken edge by edge from the first rising edge after settling,
* so a loop that stops oscillating fails a measure instead of reading a stale value.
meas tran osc_first when v(cmp)=$osc_half rise=1 from=$osc_settle
meas tran osc_last when v(cmp)=$osc_half rise=21 from=$osc_settle
let osc_freq = 20/(osc_last - osc_first)

let osc_delay_sum = 0
let osc_delay_count = 0
foreach osc_edge 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  unlet osc_cr osc_cf
  meas tran osc_zr when osc_diff=0 rise=$osc_edge from=$osc_settle
  meas tran osc_cr when v(cmp)=$osc_half rise=1 from=$&osc_zr
  meas tran osc_zf when osc_diff=0 fall=$osc_edge from=$osc_settle
  meas tran osc_cf when v(cmp)=$osc_half fall=1 from=$&osc_zf
  let osc_delay_edge = (osc_cr - osc_zr) + (osc_cf - osc_zf)
  let osc_delay_sum = osc_delay_sum + osc_delay_edge
  let osc_delay_count = osc_delay_count + 2 + 0*osc_delay_edge
  unlet osc_delay_edge
end

* RESULTS
let osc_fc_mhz = $osc_fc/1e6
let osc_mhz = osc_freq/1e6
let osc_offset_pct = 100*(osc_freq/$osc_fc - 1)
if osc_delay_count eq 40
  let comparator_delay_ns = 1e9*osc_delay_sum/osc_delay_count
end
let osc_amplitude_mvpp = 1e3*(osc_max - osc_min)
let search_power_mw = 1e3*(osc_run_w - osc_idle_w)
echo "osc_code = $trim_code"
echo "osc_fc_mhz = $&osc_fc_mhz"
echo "osc_mhz = $&osc_mhz"
echo "osc_offset_pct = $&osc_offset_pct"
echo "comparator_delay_ns = $&comparator_delay_ns"
echo "osc_amplitude_mvpp = $&osc_amplitude_mvpp"
echo "search_power_mw = $&search_power_mw"
.endc
