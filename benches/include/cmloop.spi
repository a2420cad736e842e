* ngspice drops every $ reference from an include that opens with .control, so a
* comment comes first.
* COMMON-MODE INJECTION AT V1 AND V2 OF EVERY BIQUAD
* V2 is driven from V1 alone (G2), and V1 from V2 (G3) besides its own G4 and the
* previous stage, which a later node cannot move. So with a common-mode current into V1
* the ratio v2/v1 is G2's open-loop transfer, with one into V2 the ratio v1/v2 is G3's
* with G4's local loop, and their product is the loop's return ratio with every real
* load in place. The sources carry no DC current, and only one pair is on at a time.
iloop1v1p 0 xdut.xcore.m1p dc 0 ac 0
iloop1v1n 0 xdut.xcore.m1n dc 0 ac 0
iloop1v2p 0 xdut.xcore.xbq1.v2p dc 0 ac 0
iloop1v2n 0 xdut.xcore.xbq1.v2n dc 0 ac 0
iloop2v1p 0 xdut.xcore.m2p dc 0 ac 0
iloop2v1n 0 xdut.xcore.m2n dc 0 ac 0
iloop2v2p 0 xdut.xcore.xbq2.v2p dc 0 ac 0
iloop2v2n 0 xdut.xcore.xbq2.v2n dc 0 ac 0
iloop3v1p 0 outp dc 0 ac 0
iloop3v1n 0 outn dc 0 ac 0
iloop3v2p 0 xdut.xcore.xbq3.v2p dc 0 ac 0
iloop3v2n 0 xdut.xcore.xbq3.v2n dc 0 ac 0

.control
* Differential drive off, so only the injected common mode moves.
alter vt1p acmag = 0
alter vt1n acmag = 0
save xdut.xcore.m1p xdut.xcore.m1n xdut.xcore.m2p xdut.xcore.m2n outp outn xdut.xcore.xbq1.v2p xdut.xcore.xbq1.v2n xdut.xcore.xbq2.v2p xdut.xcore.xbq2.v2n xdut.xcore.xbq3.v2p xdut.xcore.xbq3.v2n
set loop_gain = 0

foreach stage 1 2 3
  set v1p = xdut.xcore.m{$stage}p
  set v1n = xdut.xcore.m{$stage}n
  if $stage eq 3
    set v1p = outp
    set v1n = outn
  end
  set v2p = xdut.xcore.xbq{$stage}.v2p
  set v2n = xdut.xcore.xbq{$stage}.v2n

  * G2, INJECTED AT V1
  alter iloop{$stage}v1p acmag = 1u
  alter iloop{$stage}v1n acmag = 1u
  setplot new
  ac lin 1 1 1
  let loop_forward = real((v($v2p) + v($v2n))/(v($v1p) + v($v1n)))
  set loop_forward = "$&loop_forward"
  alter iloop{$stage}v1p acmag = 0
  alter iloop{$stage}v1n acmag = 0

  * G3 WITH G4, INJECTED AT V2
  alter iloop{$stage}v2p acmag = 1u
  alter iloop{$stage}v2n acmag = 1u
  setplot new
  ac lin 1 1 1
  let loop_back = real((v($v1p) + v($v1n))/(v($v2p) + v($v2n)))
  set loop_back = "$&loop_back"
  alter iloop{$stage}v2p acmag = 0
  alter iloop{$stage}v2n acmag = 0

  let loop_stage = $loop_forward*$loop_back
  echo "loop_forward_bq$stage = $loop_forward"
  echo "loop_back_bq$stage = $loop_back"
  echo "loop_gain_bq$stage = $&loop_stage"
  if $stage eq 1 or loop_stage gt $loop_gain
    set loop_gain = "$&loop_stage"
  end
end

* Every measure above must succeed, so a loop that can't be solved voids the run.
let loop_gain = $loop_gain
if $op_ok = 0
  let loop_gain = 99
end
print loop_gain
.endc

