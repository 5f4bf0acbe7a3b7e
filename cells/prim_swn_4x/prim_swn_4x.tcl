# four-finger NMOS switch
set device [hantile::switch kind n wn 2.0 nfn 4]
hantile::pins $device {A a B b G gate VSS nbody}
