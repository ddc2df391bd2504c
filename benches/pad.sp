pad capacitance at 800 MHz over the working levels
.include $ROOT/spice/pad.sp
vsup vdd 0 {vdd}
vb src 0 dc 0.8 ac 1
* instrument source impedance
rs src pad 50
xpad pad vdd 0 pad
.control
set num_threads=1
set levels = ( 0.8 0.9 1.0 1.1 1.2 )
set done = 0
set low = 1e9
foreach level $levels
  destroy all
  alter vb dc = $level
  ac lin 1 800meg 800meg
  let cap = imag(-i(vb) / v(pad)) / (2 * pi * 800e6) * 1e15
  let level_mv = $level * 1000
  echo "cap_ff_at_$&level_mv = $&cap"
  if cap < $low
    set low = "$&cap"
  end
  let done = $done + 1
  set done = "$&done"
end
if $done = 5
  echo "cap_ff = $low"
else
  echo "error: pad capacitance measured at $done of 5 levels"
end
.endc
.end
