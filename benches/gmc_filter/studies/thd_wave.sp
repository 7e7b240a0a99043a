gmc_filter output for 300 mVpp at 100 kHz at a fixed code, written for an FFT
vdd vdd 0 {vdd}
vin vin 0 dc 0.6 sin(0.6 0.15 100k)
xdut vdd 0 vin vout t4 t3 t2 t1 t0 gmc_filter

* TRIM CODE DECODER
vcode code 0 dc {code}
bt4 t4 0 v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bt3 t3 0 v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bt2 t2 0 v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bt1 t1 0 v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bt0 t0 0 v = {vdd} * (floor((v(code) + 0.5)) - 2 * floor((v(code) + 0.5) / 2))

.control
set num_threads=1

* WAVEFORM
* Steps of 5 ns, a tenth of the thd bench's, over three periods; thd_fft.py takes the last two.
tran 5n 30u 0 5n
wrdata vout.txt v(vout)
.endc
.end
