* hold bench
.end
