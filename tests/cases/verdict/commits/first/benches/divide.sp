* divide bench of the verdict tests, as first committed
