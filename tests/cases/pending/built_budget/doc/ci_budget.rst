CI budget
=========

Extracted divider
-----------------

Run on the extracted divider.
