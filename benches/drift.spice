* lo6g drift after a 27 C trim
.param code=32
.include steps_tran.spice

.option method=trap
.tran 0.8p 7.5n 0 0.8p

* The trim code is found at 27 C on the transistors: frequency to the power -2.44 is nearly
* linear in the code (Cs grows by one unit a code and f1 follows Cs^-0.41), so codes 0 and 63
* locate the code, and the nearer of it and its neighbour on the other side of 6 GHz is kept.
* Results are kept in variables, because each run starts a new plot, and the temperature
* is set after each reset, which restores the deck's own.
.control
save v(dp) v(dn)
let exponent = -2.44
set next = 0
foreach pass 1 2 3 4
  alterparam code = $next
  reset
  option temp=27
  run
  let difference = v(dp) - v(dn)
  meas tran cycle_start when difference=0 rise=1 from=5.2n
  meas tran cycle_stop when difference=0 rise=11 from=5.2n
  let frequency = 10 / (cycle_stop - cycle_start)
  set f$pass = "$&frequency"
  set code$pass = "$next"
  let following = 63
  if $pass = 2
    let following = floor(63 * (6e9^exponent - $f1^exponent) / ($f2^exponent - $f1^exponent) + 0.5)
  end
  if $pass = 3
    let following = $next - 1
    if frequency > 6e9
      let following = $next + 1
    end
  end
  if following < 0
    let following = 0
  end
  if following > 63
    let following = 63
  end
  set next = "$&following"
end
let code_trimmed = $code3
let f_trim = $f3
if abs($f4 - 6e9) < abs($f3 - 6e9)
  let code_trimmed = $code4
  let f_trim = $f4
end
set trimmed = "$&code_trimmed"
set f_trim = "$&f_trim"
alterparam code = $trimmed
set worst = 0
foreach temperature -40 85
  reset
  option temp=$temperature
  run
  let difference = v(dp) - v(dn)
  meas tran cycle_start when difference=0 rise=1 from=5.2n
  meas tran cycle_stop when difference=0 rise=11 from=5.2n
  let shift = abs(10 / (cycle_stop - cycle_start) - $f_trim)
  if shift > $worst
    set worst = "$&shift"
  end
end
let code_trimmed = $trimmed
let f_trim_ghz = $f_trim / 1e9
let drift_mhz = $worst / 1e6
print code_trimmed f_trim_ghz drift_mhz
.endc
.end
