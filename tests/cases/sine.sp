* sine.sp    known sine for the measurement tests
* ----------------------------------------------------------------------------
* 50 kHz, 100 mV peak about 0.5 V, 2 percent second and 3 percent third
* harmonic, so THD = sqrt(2^2 + 3^2) = 3.606 percent.
* ----------------------------------------------------------------------------
Bsig a 0 V = 0.5 + 0.1*sin(2*pi*50k*time) + 0.002*sin(2*pi*100k*time) + 0.003*sin(2*pi*150k*time)
Rl   a 0 1k

.control
tran 50n 400u 0 50n
write sine_binary.raw v(a)
set filetype=ascii
write sine_ascii.raw v(a)
.endc
.end
