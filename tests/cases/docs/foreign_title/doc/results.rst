Results
=======

The paper gives 34.55 nW (section Keputusan, Table 1).
