* noise of a differential 3 dB pad
* ---------------------------------------------------------------- *
* measure_pad_noise.cir  differential 3 dB pad at 85 C             *
* ---------------------------------------------------------------- *

* source and noiseless balun
vs    in  0    dc 0 ac 1
ep    sp  0    in 0  0.5
en    sn  0    in 0 -0.5

* A resistor's temp= sets the noise temperature to 27 C plus the value in
* ngspice 45, so every temperature is given as dtemp from the .temp below.
rsp   sp  inp  50        dtemp=-10.15   $ 290 K source
rsn   sn  inn  50        dtemp=-10.15

* matched T pad per side, 3 dB, output open
r1p   inp mp   8.549868  dtemp=58       $ 85 C pad
r2p   mp  0    141.9262  dtemp=58
r3p   mp  outp 8.549868  dtemp=58
r1n   inn mn   8.549868  dtemp=58
r2n   mn  0    141.9262  dtemp=58
r3n   mn  outn 8.549868  dtemp=58

.temp 27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 1e6 3e6
wrdata measure_pad_gain.txt v(outp,outn)
noise v(outp,outn) vs lin 3 1e6 3e6
setplot noise1
wrdata measure_pad_noise.txt onoise_spectrum
.endc
.end
