CI budget
=========

The extracted divider is not measured yet.

Before extraction
-----------------

Primitive cells, extracted.
