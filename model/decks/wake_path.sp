* Wake path behind the antenna with the sleeping core as the pin's load: a burst from 1 us at
* the amplitude set from .control, for the hold's rise, its time constant and the wake time

vsupply vdd 0 {vdd}

* one wavelet every 50 ns, alternating in sign
vunit unit 0 pulse(0 1 1u 0.5n 0.5n 49.5n 100n)
vamplitude amplitude 0 0.25
btx tx 0 v = v(amplitude)*v(unit)/kchan
xchannel tx rx_in channel

xcore vdd 0 rx_in det 0 vdd vdd vdd rx_core
xclr_driver vdd 0 0 vdd vdd wake_clr sky130_fd_sc_hd__inv_1
xbias vdd 0 bias_r bias_l rx_bias
xrectifier vdd rx_in hold ref wake_clr bias_r 0 rx_rectifier
xshifter vdd 0 hold ref wake_clr bias_l wake rx_level_shifter
cwire_hold hold 0 5f
cwire_ref ref 0 5f
cwire_wake wake 0 10f
xlatch wake 0 0 0 vdd vdd latch_q sky130_fd_sc_hd__nor2_1

* Gear integration, because the trapezoidal rule drifts the hold under the wavelets
.options method=gear

.control
set num_threads=1
save v(rx_in) v(hold) v(ref) v(wake) v(vdd)
foreach burst 0.25 0.15
  alter vamplitude dc = $burst
  tran 0.1n 4.6u
  let rise = v(hold) - v(ref)
  meas tran rest find rise at=0.95u
  meas tran rise_mid find rise at=2.8u
  meas tran rise_end find rise at=4.6u
  meas tran pin_max max v(rx_in) from=1u to=4.6u
  meas tran pin_min min v(rx_in) from=1u to=4.6u
  let pin_peak = max(abs(pin_max), abs(pin_min))
  echo "hold_rise_v = $burst $&rest $&rise_mid $&rise_end"
  echo "pin_peak_v = $burst $&pin_peak"

* Read from the waveform, so that a burst too small to wake gives 1 s and not a failed measure
  let awake = (v(wake) gt v(vdd)/2) * (time gt 1u)
  let wake_at = vecmin(awake*time + (1 - awake))
  echo "wake_at_s = $burst $&wake_at"
  wrdata hold_{$burst}.dat rise
  destroy
end
.endc
