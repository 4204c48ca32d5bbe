m1d read-out stand-in: the drain of M1 with a step before the read ramp's 0.10 V crossing and one in the reset after its window
* rst falls half way down its 10 ns edges at 1.005 us and 150.005 us, ends the read window at 300.005 us
* and the run holds 3 us of reset after it
vrst rst 0 pwl(0 1.2 1u 1.2 1.01u 0 148u 0 148.01u 1.2 150u 1.2 150.01u 0 300u 0 300.01u 1.2)
bramp ramp 0 v = time >= 301e-6 ? 0.065 : (time >= 150.005e-6 ? 0.065 + 3417.96875*(time - 150.005e-6) : (time >= 1.005e-6 ? (time < 148e-6 ? 0.065 + 3417.96875*(time - 1.005e-6) : 0.065) : 0.065))

* m1d at 0.98 V where the read ramp crosses 0.10 V (10.24 us after rst falls), lower by the early step until
* 155 us, higher by the late step after 301.5 us, and 30 mV higher through the calibration ramp
vearly early 0 dc 0
vlate late 0 dc 0
bm1d m1d 0 v = 0.98 - v(early) * (1 - u(time - 155e-6)) * u(time - 149e-6) + v(late) * u(time - 301.5e-6) + 0.03 * u(time - 20e-6) * (1 - u(time - 100e-6))

.control
set num_threads=1
set filetype=binary
RUNS
.endc
.end
