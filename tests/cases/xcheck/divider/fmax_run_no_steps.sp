* tspc_div2: highest dividing input frequency, bisection between flo and fhi
.control
set steps = $count
.endc
.end
