# Hantile

In Magic, load the package and call its procedures.

    make gds
