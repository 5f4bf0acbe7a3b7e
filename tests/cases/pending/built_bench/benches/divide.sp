* divide bench
.end
