* lpf_post_fourier_iq.sp  two tones, third harmonics 40 and 20 dB down
B1 a 0 V = 0.1*sin(2*pi*100k*time) + 0.001*sin(2*pi*300k*time)
R1 a 0 1k
B2 b 0 V = 0.2*sin(2*pi*100k*time) + 0.02*sin(2*pi*300k*time)
R2 b 0 1k
.control
tran 10n 50u 0 10n
set fourgridsize = 1000
fourier 100k v(a)
fourier 100k v(b)
.endc
.end
