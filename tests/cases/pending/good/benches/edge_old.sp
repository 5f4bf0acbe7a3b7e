* older edge bench
.end
