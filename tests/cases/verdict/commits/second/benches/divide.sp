* divide bench of the verdict tests
