sine pair for the frequency meter test
.subckt load p n
r1 p mid 1k
r2 mid n 1k
.ends
vp tankp 0 sin(1.65 0.15 2.5g)
vn tankn 0 sin(1.65 -0.15 2.5g)
xdut tankp tankn load
.control
set num_threads=1
tran 2p 10n 0 2p
write sine.raw v(tankp) v(tankn) v(xdut.mid)
set filetype=ascii
write sine_ascii.raw v(tankp) v(tankn) v(xdut.mid)
.endc
.end
