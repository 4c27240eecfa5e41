* level shifter power-on clear on vcore ramps and vcore dropouts, vdd up

.param ramp=10u
.param fall=1
.param off=16u
.param back=1u

* vdd side up, release inputs high
vsupply supply 0 {vdd}
rsupply supply vdd 2
rvdd_ok vdd vdd_ok 10k
rready vdd ready 10k
rpd pd 0 10k

* core rail from 0 V, down to 0 V in 1 us at fall, back up after off
vcore_source core_source 0 pwl(0 0 {ramp} {vcore} {fall} {vcore} {fall+1u} 0 {fall+1u+off} 0 {fall+1u+off+back} {vcore})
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

* ramps from 0 V
foreach ramp 10u 1m
  alterparam ramp=$ramp
  reset
  let ramp_time = $ramp
  let stop = 1.05 * ramp_time + 10u
  let step = ramp_time / 1000
  tran $&step $&stop 0 $&step

  let floor_time = -1
  meas tran floor_time when v(vcore)=$&floor_v rise=1
  if floor_time < 0
    echo "Error: vcore does not pass $&floor_v V on the $ramp ramp"
  end
  meas tran floor_rst_n find v(rst_n) at=$&floor_time
  if floor_rst_n > floor_v / 2
    let release = floor_v
  else
    let release_time = -1
    meas tran release_time when v(rst_n)=v(vcore)/2 rise=1 td=$&floor_time
    if release_time < 0
      echo "Error: no release on the $ramp ramp"
    end
    meas tran release find v(vcore) at=$&release_time
  end
  echo "release_ramp_{$ramp}s_v = $&release"
  let lowest = lowest * (lowest le release) + release * (lowest gt release)
end

* dropouts from a settled rail with rst_n released, ready and vdd_ok high
alterparam ramp=10u
alterparam fall=30u
foreach off 2u 16u 200u
  foreach back 1u 10u
    alterparam off=$off
    alterparam back=$back
    reset
    let stop = 51u + $off + $back
    tran 10n $&stop 0 20n

    meas tran settled find v(rst_n) at=30u
    meas tran settled_core find v(vcore) at=30u
    if settled < settled_core / 2
      echo "Error: rst_n is still low when vcore drops, so the dropout tests nothing"
    end

    let start = 31u + $off
    let floor_time = -1
    meas tran floor_time when v(vcore)=$&floor_v rise=1 td=$&start
    if floor_time < 0
      echo "Error: vcore does not pass $&floor_v V after the $off dropout"
    end
    meas tran floor_rst_n find v(rst_n) at=$&floor_time
    if floor_rst_n > floor_v / 2
      let release = floor_v
    else
      let release_time = -1
      meas tran release_time when v(rst_n)=v(vcore)/2 rise=1 td=$&floor_time
      if release_time < 0
        echo "Error: no release after the $off dropout"
      end
      meas tran release find v(vcore) at=$&release_time
    end
    echo "release_dropout_{$off}s_return_{$back}s_v = $&release"
    let lowest = lowest * (lowest le release) + release * (lowest gt release)
  end
end

let release_v = lowest
echo "release_v = $&release_v"
.endc

.end
