* skew bench, LO buffers in the analog top with enables held high, VDD {vdd} V, VDDD {vddd} V, LO {flo} Hz
.include $ROOT/ip/ibamix3.spice
.include $ROOT/benches/application.inc
.include $ROOT/benches/harness.inc
.param flo=8.0e9
.csparam flo={flo}
* The skew is within 0.001 ps of its 6 ns value from 1 ns on.
.csparam tstop=1.5n

* supplies
Vvdd vdd_s 0 {vdd}
Rvdd vdd_s vdd 0.1
Vvddd vddd_s 0 {vddd}
Rvddd vddd_s vddd 0.1

* enables held high through the sequencer's bridges
Vhigh high_s 0 {vddd}
Ain [high_s high_s high_s] [dbias dbuf dmix] tologic
Aout [dbias dbuf dmix] [bias_en buf_en mix_en] toanalog

.options method=gear reltol=1e-4
.control
set num_threads=1
save xdut.ph0p xdut.ph0n xdut.ph120p xdut.ph120n xdut.ph240p xdut.ph240n
save xdut.lo0p xdut.lo0n xdut.lo1p xdut.lo1n xdut.lo2p xdut.lo2n
tran 0.2p $&tstop 0 0.5p

* differential buffer inputs and outputs
let vi0 = v(xdut.ph0p) - v(xdut.ph0n)
let vi1 = v(xdut.ph120p) - v(xdut.ph120n)
let vi2 = v(xdut.ph240p) - v(xdut.ph240n)
let vo0 = v(xdut.lo0p) - v(xdut.lo0n)
let vo1 = v(xdut.lo1p) - v(xdut.lo1n)
let vo2 = v(xdut.lo2p) - v(xdut.lo2n)

* Delay from each input crossing to the next output crossing in the same
* direction, over the last four LO periods. Rising and falling crossings are
* averaged, so an offset that moves them apart cancels.
let start = tstop - 4.5 / flo
let missing = 0
let delays = vector(3)
foreach buffer 0 1 2
  let total = 0
  foreach edge rise fall
    foreach count 1 2 3 4
      let tin = -1
      let tout = -1
      meas tran tin when vi$buffer=0 $edge=$count td=$&start
      if tin > 0
        meas tran tout when vo$buffer=0 $edge=1 td=$&tin
      end
      if tin < start | tout <= tin
        let missing = missing + 1
      end
      let total = total + tout - tin
    end
  end
  let delays[$buffer] = total / 8
end

if missing > 0
  echo "error: $&missing buffer crossings not found"
  quit 1
end
let delay0_ps = delays[0] * 1e12
let delay1_ps = delays[1] * 1e12
let delay2_ps = delays[2] * 1e12
let skew_ps = (vecmax(delays) - vecmin(delays)) * 1e12
echo "delay0_ps = $&delay0_ps"
echo "delay1_ps = $&delay1_ps"
echo "delay2_ps = $&delay2_ps"
echo "skew_ps = $&skew_ps"
.endc
.end
