Ramp into a divider, the known record of the raw reader's tests
* v(a) follows the PWL exactly at every time point, and v(x1.mid) is half of it
v1 a 0 pwl(0 0 1u 1)
x1 a half
.subckt half top
r1 top mid 1k
r2 mid 0 1k
.ends half
.control
set num_threads=1
tran 0.1u 1u 0 0.1u
set filetype=binary
write divider.raw
set filetype=ascii
write divider_ascii.raw
.endc
.end
