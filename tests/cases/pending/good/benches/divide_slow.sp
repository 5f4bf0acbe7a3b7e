* slow divide bench
.end
