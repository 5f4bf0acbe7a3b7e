# one-finger transmission gate
set device [hantile::switch kind tg wn 1.0 wp 1.0 nfn 1 nfp 1]
hantile::pins $device {A a B b G gate GB gate_b VSS nbody VDD pbody}
