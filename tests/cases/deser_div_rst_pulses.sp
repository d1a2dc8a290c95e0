deser div_rst counting on a reset node with known pulses
.param vdd=1.2 tdiv=5n first=1n width=4.6875n second=0 on=1

vdd vdd 0 {vdd}

* rst_div inside a stand-in deserialiser: high from the start until 1 ns (the first release),
* then a pulse of width after 6 ns when on is 1, and a second one later when second is not 0
.subckt standin vdd
vrst rst_div 0 pwl(0 {vdd} {first} {vdd} {first+50p} 0
+ 6n 0 {6n+50p} {vdd*on} {6n+width} {vdd*on} {6n+width+50p} 0
+ {6n+width+1n+second} 0 {6n+width+1n+second+50p} {vdd*(second>0)}
+ {6n+width+3n+second} {vdd*(second>0)} {6n+width+3n+second+50p} 0)
.ends
xdes vdd standin

.control
set num_threads=1
let div_result = vector(2)
let tdiv_r = 5n
tran 30p 25n 0 30p
set vh = 0.6
    let held = v(xdes.rst_div) gt $vh
    let n = length(held)
    let late = time[1,n-1] gt tdiv_r
    let up = (held[1,n-1] gt held[0,n-2])*late
    let div_result[0] = floor(mean(up)*length(up) + 0.5)
    meas tran div_set when v(xdes.rst_div)=$vh rise=1 td=$&tdiv_r
    meas tran div_free when v(xdes.rst_div)=$vh fall=1 td=$&tdiv_r
    let div_result[1] = div_free - div_set
let resets = div_result[0]
let pulse_ns = div_result[1]*1e9
print resets pulse_ns
.endc
.end
