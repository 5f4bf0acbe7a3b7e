* edge bench
.end
