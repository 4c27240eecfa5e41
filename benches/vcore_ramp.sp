* level shifter release on vcore ramps and vcore dropouts, vdd up

.param ramp=10u
.param fall=1
.param off=16u
.param back=1u
.param ready_low=1
.param ready_high=2
.param ripple=0

* vdd side up
vsupply supply 0 {vdd}
rsupply supply vdd 2
rvdd_ok vdd vdd_ok 10k
vready ready_source 0 pwl(0 {vdd} {ready_low} {vdd} {ready_low+10n} 0 {ready_high} 0 {ready_high+10n} {vdd})
rready ready_source ready 10k
rpd pd 0 10k

* core rail from 0 V, down to 0 V in 1 us at fall, back up after off, with
* 1 MHz ripple from 0.6 of the ramp on
vcore_source core_ramp 0 pwl(0 0 {ramp} {vcore} {fall} {vcore} {fall+1u} 0 {fall+1u+off} 0 {fall+1u+off+back} {vcore})
vripple core_source core_ramp sin(0 {ripple} 1meg {0.6*ramp})
rcore core_source vcore 1


xdut vdd 0 vcore vdd_ok ready pd rst_n level_shifter

.save v(vcore) v(rst_n)

.control
* the release is the first rise of rst_n through half of vcore once the rising
* rail has passed 0.3 V, since below that rst_n drifts above half of vcore
* before any device can hold it. rst_n still above half at 0.3 V counts as a
* release there.
let floor_v = 0.3
let lowest = 10

* cases: ramps from 0 V, dropouts from a settled rail with ready high, the
* same with ready low through a 2 us dropout and rising at 0.3 and 0.7 of the
* return or 5 us after it, and a 1 ms ramp with 20 mV peak to peak of ripple
compose ramps   values 10u 1m  10u 10u 10u  10u 10u  10u  10u 10u 10u 10u 10u 1m
compose falls   values 1   1   30u 30u 30u  30u 30u  30u  30u 30u 30u 30u 30u 1
compose offs    values 2u  2u  2u  2u  16u  16u 200u 200u 2u  2u  2u  2u  2u  2u
compose backs   values 1u  1u  1u  10u 1u   10u 1u   10u  1u  1u  10u 10u 10u 1u
compose readies values 0   0   0   0   0    0   0    0    0.3 0.7 0.3 0.7 1.5 0
compose ripples values 0   0   0   0   0    0   0    0    0   0   0   0   0   0.01
let index = 0
foreach name ramp_10us ramp_1ms dropout_2us_return_1us dropout_2us_return_10us dropout_16us_return_1us dropout_16us_return_10us dropout_200us_return_1us dropout_200us_return_10us dropout_2us_return_1us_ready_at_0.3 dropout_2us_return_1us_ready_at_0.7 dropout_2us_return_10us_ready_at_0.3 dropout_2us_return_10us_ready_at_0.7 dropout_2us_return_10us_ready_after_5us ramp_1ms_ripple
  let ramp = ramps[index]
  let fall = falls[index]
  let off = offs[index]
  let back = backs[index]
  let ready_at = readies[index]
  let ripple = ripples[index]
  alterparam ramp=$&ramp
  alterparam fall=$&fall
  alterparam off=$&off
  alterparam back=$&back
  alterparam ripple=$&ripple

  * ready falls 1 us before the fall and rises at ready_at of the return,
  * or 5 us after it for ready_at above 1
  let return_start = fall + 1u + off
  let return_end = return_start + back
  let ready_low = 1
  let ready_high = 2
  if ready_at > 0
    let ready_low = fall - 1u
    let ready_high = return_start + ready_at * back
    if ready_at > 1
      let ready_high = return_end + 5u
    end
  end
  alterparam ready_low=$&ready_low
  alterparam ready_high=$&ready_high

  * runs and steps: 100 ns through a dropout and its return, a thousandth of
  * a ramp, and 50 ns on the rippled ramp to follow its 1 MHz
  if fall < 1
    let start = return_start
    let max_step = 100n
    let stop = return_end + 10u
  else
    let start = 0
    let max_step = ramp / 1000
    let stop = 1.05 * ramp + 10u
  end
  if ripple > 0
    let max_step = 50n
  end
  reset
  tran $&max_step $&stop 0 $&max_step

  if fall < 1
    let settle_time = fall - 2u
    meas tran settled find v(rst_n) at=$&settle_time
    meas tran settled_core find v(vcore) at=$&fall
    if settled < settled_core / 2
      echo "Error: rst_n is still low when vcore drops, so the dropout tests nothing"
    end
  end

  let floor_time = -1
  meas tran floor_time when v(vcore)=$&floor_v rise=1 td=$&start
  if floor_time < 0
    echo "Error: vcore does not pass $&floor_v V in $name"
  end
  meas tran floor_rst_n find v(rst_n) at=$&floor_time
  let release_time = floor_time
  if floor_rst_n > floor_v / 2
    let release = floor_v
  else
    let release_time = -1
    meas tran release_time when v(rst_n)=v(vcore)/2 rise=1 td=$&floor_time
    if release_time < 0
      echo "Error: no release in $name"
    end
    meas tran release find v(vcore) at=$&release_time
  end
  if ready_at > 0 and release_time < ready_high
    echo "Error: rst_n rises while ready is low in $name"
  end

  * every further rise is a second release
  let above = v(rst_n) gt v(vcore) / 2
  let points = length(above)
  let rising = (above[1,points-1] - above[0,points-2]) gt 0.5
  let later = time[0,points-2] gt release_time + 1n
  let releases = 1 + mean(rising * later) * (points - 1)
  if releases > 1
    echo "Error: rst_n released $&releases times in $name"
  end

  echo "release_{$name}_v = $&release"
  if ripple > 0
    echo "releases_{$name} = $&releases"
  end
  let lowest = lowest * (lowest le release) + release * (lowest gt release)
  let index = index + 1
end

let release_v = lowest
echo "release_v = $&release_v"
.endc

.end
