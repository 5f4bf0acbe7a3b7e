# one-finger NMOS switch with its substrate tap
set device [hantile::switch kind n wn 1.0 nfn 1]
hantile::pins $device {A a B b G gate VSS nbody}
