Findings
========

.. list-table::

   * - 1
     - Not built: ``plan:cell:foo``.
