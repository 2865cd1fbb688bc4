* lpf_post_fourier.sp  one tone with a third harmonic 40 dB down
B1 a 0 V = 0.1*sin(2*pi*100k*time) + 0.001*sin(2*pi*300k*time)
R1 a 0 1k
.control
tran 10n 50u 0 10n
set fourgridsize = 1000
fourier 100k v(a)
.endc
.end
