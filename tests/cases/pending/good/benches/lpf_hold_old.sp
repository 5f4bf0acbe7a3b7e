* older hold bench
.end
