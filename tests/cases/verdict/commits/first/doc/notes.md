Notes of the verdict tests.
