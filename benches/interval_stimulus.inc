* ------------------------------------------------------------------------------
* interval_stimulus.inc: start and stop pulses in measurement mode
* ------------------------------------------------------------------------------
* start rises at start_at and stop interval later, pulses times every period.
* Both stay low in calibration mode (mode = 0).

.param interval=2.4n width=3.95n period=8n pulses=1 start_at=3.3n

vstart  start_src 0 pulse(0 {mode*vdd} {start_at} 50p 50p {width} {period} {pulses})
rstart  start_src start 50
vstop   stop_src  0 pulse(0 {mode*vdd} {start_at+interval} 50p 50p 0.45n {period} {pulses})
rstop   stop_src  stop 50
