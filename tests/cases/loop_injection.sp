Injection at a loop point against the same loop broken by hand

* loop: the amplifier reads s through rin and drives o through ro, o returns to s
rin s 0 100
eamp e 0 s 0 -10
ro e o 50
co o 0 1n
vinject o sense 0 ac 0
iinject 0 sense 0 ac 0
rsense sense s 1m

* the same loop opened, with the input's load on the output
rin_open s_open 0 100
eamp_open e_open 0 s_open 0 -10
ro_open e_open o_open 50
co_open o_open 0 1n
rload_open o_open 0 100
vdrive s_open 0 ac 1

.control
alter vinject acmag = 1
ac dec 10 1e5 1e9
let voltage_ratio = -v(o) / v(sense)
let reference = -v(o_open) / v(s_open)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 10 1e5 1e9
LOOP_LINES
let error = vecmax(mag(loop - ac1.reference) / mag(ac1.reference))
let low = mag(loop[0])
echo "low_frequency_gain = $&low"
echo "largest_relative_error = $&error"
.endc
.end
