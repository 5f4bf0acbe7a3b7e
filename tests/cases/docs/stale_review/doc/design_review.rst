Findings
========

.. list-table::

   * - 1
     - Not built: ``plan:cell:foo``.
   * - 2
     - Not built: ``plan:check:latchup``.
