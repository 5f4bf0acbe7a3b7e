Results
=======

The paper gives 34.55 nW (section Results, Table 1).
