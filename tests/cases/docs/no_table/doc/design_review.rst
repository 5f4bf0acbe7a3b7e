Findings
========

Nothing yet.
