Noise temperature of a 50 ohm source resistor with temp=16.85, circuit at 85 C

vsource source 0 dc 0 ac 1
rsource source out 50 temp=16.85
rload out 0 50 noisy=0

.control
option temp=85
noise v(out) vsource lin 3 4.2g 4.8g
setplot previous
wrdata noise_source.txt onoise_spectrum
.endc
.end
