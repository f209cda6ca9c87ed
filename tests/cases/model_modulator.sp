* modulator with its capacitor sides at file level
.param ws1 = 24.44u  wd1 = 19.95u  wi1 = 44.7u     $ integrator 1
.param ws2=18.25u wd2=11.5u
+ wi2=25.8u

.subckt inner A B
.param ws1 = 99u
XC A B cap_cmim w={ws1} l={ws1}
.ends inner
