comparator check

vdd vdd 0 {vdd}
vbias bias_supply 0 {vdd}

* shared bias line
ibias bias_supply vbn 1.85u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.85 l=2 ad=0.54 as=0.54 pd=4.28 ps=4.28

ven en 0 dc 0 pulse(0 {vdd} 1u 2n 2n 6.125u 20u)

* filter node 1 through 1 kohm per side
vsource_p source_p 0 dc 1 ac 0.5 sin(1 0.025 2e6)
vsource_n source_n 0 dc 1 ac 0.5 180 sin(1 -0.025 2e6)
vnoise_p noisy_p source_p dc 0 trnoise(0 10n 0 0)
vnoise_n noisy_n source_n dc 0 trnoise(0 10n 0 0)
rsource_p noisy_p inp 1k
rsource_n noisy_n inn 1k

xdut inp inn out en vbn vdd 0 comparator

* logic input
cwire out 0 10f
abridge [out] [count_in] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2})

.control
set num_threads=1
set rndseed=7

* Vectors that must outlive an analysis are made here, in the const plot, and updated as const.name.
let vsup = @vdd[dc]
let vh = vsup/2
let edge_errors = 0
let cin_off_ff = 0

* input range, en raised at a different phase of the input each time
* The last case adds 1 mv rms per side in 10 ns steps, several times the filter output noise,
* at the slowest input slope to look for chatter.
compose case_amplitude values 0.04 0.04 0.04 0.13 0.13 0.04 0.04
compose case_frequency values 2.7e6 1.3e6 2.7e6 2.7e6 1.3e6 1.3e6 1.3e6
compose case_common values 0.85 0.85 1.15 1.15 0.85 1.15 1.0
compose case_phase values 0.75 0.0 0.5 0.9 0.4 0.6 0.75
compose case_noise values 0 0 0 0 0 0 1m
compose case_periods values 8 8 8 8 8 8 24
let case = 0

* balance point
alter ven dc = $&vsup
op

* offset from the kit vt matching constants, mv*um for one device
* The kit scales the nfet constant with the shape factor below and leaves the lvt pfet constant as is.
let gm_pair = @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[gm]
let gm_load = @m.xdut.xload_diode.msky130_fd_pr__pfet_01v8_lvt[gm]
let w_pair = @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[w]*1e6
let l_pair = @m.xdut.xinput_p.msky130_fd_pr__nfet_01v8[l]*1e6
let w_load = @m.xdut.xload_diode.msky130_fd_pr__pfet_01v8_lvt[w]*1e6
let l_load = @m.xdut.xload_diode.msky130_fd_pr__pfet_01v8_lvt[l]*1e6
let shape = (0.064/l_pair + 0.992)*(0.245/w_pair + 0.965)*(0.056/(w_pair*l_pair) + 0.999)
let gm_ratio = gm_load/gm_pair
let vos_pair_mv = sqrt(2)*3.356*shape/sqrt(w_pair*l_pair)
let vos_load_mv = sqrt(2)*10.89/sqrt(w_load*l_load)*gm_ratio
let vos_sigma_mv = sqrt(vos_pair_mv^2 + vos_load_mv^2)
echo "gm_ratio = $&gm_ratio"
echo "vos_pair_mv = $&vos_pair_mv"
echo "vos_load_mv = $&vos_load_mv"
echo "vos_sigma_mv = $&vos_sigma_mv"

* systematic offset
dc vsource_p 0.99 1.01 0.1m
meas dc trip when v(out)=$&vh
let vos_systematic_mv = (trip - 1)*1e3
echo "vos_systematic_mv = $&vos_systematic_mv"

* input capacitance with en low
alter ven dc = 0
ac lin 1 2e6 2e6
let omega = 2*pi*2e6
let admittance_p = -i(vsource_p)/v(inp)
let admittance_n = -i(vsource_n)/v(inn)
let cin_off_p_ff = imag(admittance_p)/omega*1e15
let cin_off_n_ff = imag(admittance_n)/omega*1e15
let const.cin_off_ff = (cin_off_p_ff + cin_off_n_ff)/2
echo "cin_off_p_ff = $&cin_off_p_ff"
echo "cin_off_n_ff = $&cin_off_n_ff"
echo "cin_off_ff = $&const.cin_off_ff"

* nominal run, 50 mv peak at 2 mhz, en rising at an upward crossing and falling at a positive peak
tran 0.5n 7.5u 0 1n
meas tran t_en when v(en)=$&vh rise=1
meas tran t_wake when v(out)=$&vh rise=1 td=$&t_en
let t_wake_ns = (t_wake - t_en)*1e9
echo "t_wake_ns = $&t_wake_ns"
meas tran t_in when v(source_p)=v(source_n) rise=1 td=5.9u
meas tran t_out when v(out)=$&vh rise=1 td=$&t_in
meas tran t_in_fall when v(source_p)=v(source_n) fall=1 td=$&t_in
meas tran t_out_fall when v(out)=$&vh fall=1 td=$&t_in_fall
let delay_ns = (t_out - t_in)*1e9
let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
echo "delay_ns = $&delay_ns"
echo "delay_fall_ns = $&delay_fall_ns"
meas tran t_first when v(out)=$&vh rise=1 td=2.875u
meas tran t_last when v(out)=$&vh rise=8 td=2.875u
let f_out_hz = 7/(t_last - t_first)
echo "f_out_hz = $&f_out_hz"

* supply current and the off state
meas tran idd_on avg i(vdd) from=$&t_first to=$&t_last
meas tran idd_off avg i(vdd) from=0.5u to=0.99u
meas tran idd_after avg i(vdd) from=7.3u to=7.5u
meas tran out_off max v(out) from=0 to=1u
meas tran out_after max v(out) from=7.3u to=7.5u
let idd_on_ua = -idd_on*1e6
let idd_off_na = -idd_off*1e9
let idd_after_na = -idd_after*1e9
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_na = $&idd_off_na"
echo "idd_after_na = $&idd_after_na"
echo "out_off_v = $&out_off"
echo "out_after_v = $&out_after"

* disturbance of the shared line at both en edges and in operation
meas tran vbn_before find v(vbn) at=0.99u
meas tran vbn_max max v(vbn) from=0.99u to=7.5u
meas tran vbn_min min v(vbn) from=0.99u to=7.5u
let vbn_step_mv = max(vbn_max - vbn_before, vbn_before - vbn_min)*1e3
echo "vbn_step_mv = $&vbn_step_mv"

* edges in a fixed window, then rising edges per period from the negative peaks on
* A wake that lands near a crossing may move the first edge, but it must never add a second one.
let high = v(out) gt $&vh
let points = length(high) - 1
let last = points - 1
let rising = (high[1,$&points] - high[0,$&last]) gt 0.5
let time_late = time[1,$&points]
let steady = (time_late gt 2.875u)*(time_late lt 6.875u)
let edges = floor(mean(rising*steady)*points + 0.5)
echo "edges = $&edges"
echo "edges_expected = 8"
let extra_edges = 0
let slot = 1
while slot le 12
  let slot_start = (slot + 0.75)*500n
  let count = floor(mean(rising*(time_late ge slot_start)*(time_late lt slot_start + 500n))*points + 0.5)
  let extra_edges = extra_edges + (count gt 1)*(count - 1)
  let slot = slot + 1
end
echo "extra_edges = $&extra_edges"
let const.edge_errors = abs(edges - 8) + extra_edges

* input capacitance in operation, from the quadrature part of the fundamental
* xneutral turns the kick into common mode, so each side alone reads far from the differential mean.
linearize v(inp) v(inn) i(vsource_p) i(vsource_n)
let period_window = (time ge 2u)*(time lt 7u)
let phase = 2*pi*2e6*time
let charge_p = mean(-i(vsource_p)*cos(phase)*period_window)
let charge_n = mean(-i(vsource_n)*cos(phase)*period_window)
let swing_p = mean((v(inp) - 1)*sin(phase)*period_window)
let swing_n = mean((v(inn) - 1)*sin(phase)*period_window)
let cin_on_p_ff = charge_p/(2*pi*2e6*swing_p)*1e15
let cin_on_n_ff = charge_n/(2*pi*2e6*swing_n)*1e15
let cin_on_ff = (cin_on_p_ff + cin_on_n_ff)/2
let cin_change_ff = cin_on_ff - cin_off_ff
echo "cin_on_p_ff = $&cin_on_p_ff"
echo "cin_on_n_ff = $&cin_on_n_ff"
echo "cin_on_ff = $&cin_on_ff"
echo "cin_change_ff = $&cin_change_ff"

* input range
while case lt length(case_amplitude)
  setplot const
  let amplitude = case_amplitude[case]
  let half = amplitude/2
  let minus_half = -half
  let frequency = case_frequency[case]
  let common = case_common[case]
  let noise = case_noise[case]
  let periods = case_periods[case]
  let period = 1/frequency
  let t_enable = (2 + case_phase[case])*period
  let t_start = 5.75*period
  let t_end = (5.75 + periods)*period
  let t_stop = t_end + 0.25*period
  alter vsource_p dc = $&common
  alter vsource_n dc = $&common
  alter @vsource_p[sin] = [ $&common $&half $&frequency ]
  alter @vsource_n[sin] = [ $&common $&minus_half $&frequency ]
  alter @vnoise_p[trnoise] = [ $&noise 10n 0 0 ]
  alter @vnoise_n[trnoise] = [ $&noise 10n 0 0 ]
  alter @ven[pulse] = [ 0 $&vsup $&t_enable 2n 2n 1 2 ]
  tran 0.5n $&t_stop 0 1n

  meas tran t_in when v(source_p)=v(source_n) rise=1 td=$&t_start
  meas tran t_out when v(out)=$&vh rise=1 td=$&t_in
  let case_delay_ns = (t_out - t_in)*1e9
  let high = v(out) gt $&vh
  let points = length(high) - 1
  let last = points - 1
  let rising = (high[1,$&points] - high[0,$&last]) gt 0.5
  let time_late = time[1,$&points]
  let steady = (time_late gt t_start)*(time_late lt t_end)
  let case_edges = floor(mean(rising*steady)*points + 0.5)
  let case_extra = 0
  let slot = 1
  while slot le 4 + periods
    let slot_start = (slot + 0.75)*period
    let count = floor(mean(rising*(time_late ge slot_start)*(time_late lt slot_start + period))*points + 0.5)
    let case_extra = case_extra + (count gt 1)*(count - 1)
    let slot = slot + 1
  end
  let const.edge_errors = edge_errors + abs(case_edges - periods) + case_extra
  let number = case + 1
  set label = "case$&number"
  let amplitude_mv = amplitude*1e3
  let frequency_mhz = frequency*1e-6
  let noise_mv = noise*1e3
  echo "{$label}_amplitude_mv = $&amplitude_mv"
  echo "{$label}_frequency_mhz = $&frequency_mhz"
  echo "{$label}_common_v = $&common"
  echo "{$label}_noise_mv = $&noise_mv"
  echo "{$label}_delay_ns = $&case_delay_ns"
  echo "{$label}_edges = $&case_edges"
  echo "{$label}_edges_expected = $&periods"
  echo "{$label}_extra_edges = $&case_extra"

  linearize v(inp) v(inn) i(vsource_p) i(vsource_n)
  let period_window = (time ge t_start)*(time lt t_end)
  let phase = 2*pi*frequency*time
  let charge_p = mean(-i(vsource_p)*cos(phase)*period_window)
  let charge_n = mean(-i(vsource_n)*cos(phase)*period_window)
  let swing_p = mean((v(inp) - common)*sin(phase)*period_window)
  let swing_n = mean((v(inn) - common)*sin(phase)*period_window)
  let case_cin_ff = (charge_p/swing_p + charge_n/swing_n)/(4*pi*frequency)*1e15
  echo "{$label}_cin_on_ff = $&case_cin_ff"
  let const.case = case + 1
end
echo "edge_errors = $&const.edge_errors"
.endc
.end
