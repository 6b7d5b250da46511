* output bit: ld to dout for both data values, dout held low in isolation

* supplies
vsup vdd 0 {vdd}
vper vddp 0 {vdd}

* inputs through 50 ohm, 100 ps edges: clear, load a 1, load a 0, load a 1,
* then isolate while the latch holds the 1
vq q_src 0 pwl(0 {vdd} 3.5n {vdd} 3.6n 0 6n 0 6.1n {vdd})
rq q_src q 50
vld ld_src 0 pwl(0 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 4.5n 0 4.6n {vdd} 5.5n {vdd} 5.6n 0
+ 7n 0 7.1n {vdd} 8n {vdd} 8.1n 0)
rld ld_src ld 50
vld_n ld_n_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0 5.5n 0 5.6n {vdd}
+ 7n {vdd} 7.1n 0 8n 0 8.1n {vdd})
rld_n ld_n_src ld_n 50
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_src periph_rst 50
viso iso_src 0 pwl(0 0 9n 0 9.1n {vdd})
riso iso_src iso 50

xdut q ld ld_n periph_rst iso dout vddp vdd 0 output_bit

* dout load: 10 fF of wire and the reader flip-flop's D pin
cw_dout dout 0 10f
c_reader dout 0 1.68f

.control
set num_threads=1
save ld dout vdd
tran 2p 11.5n
let supply = v(vdd)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
set halfv = $&half
set highv = $&high
set lowv = $&low

* A failed measure keeps its old value, so each starts negative.
let load1 = -1
let load0 = -1
let rise = -1
let fall = -1
meas tran load1 when v(ld)=$halfv rise=1
meas tran load0 when v(ld)=$halfv rise=2
meas tran rise when v(dout)=$highv rise=1 td=2n to=4.5n
meas tran fall when v(dout)=$lowv fall=1 td=4.5n to=7n
if load1 gt 0 & load0 gt 0 & rise gt load1 & fall gt load0
  let up = rise - load1
  let down = fall - load0
  let dout_ns = 1e9*(up + down + abs(up - down))/2
  print dout_ns
else
  echo "Error: dout missed a threshold"
end

* settled level, from 0.9 ns after iso has risen
meas tran iso_level max v(dout) from=10n to=11.5n
let iso_mv = 1e3*iso_level
print iso_mv
.endc

.end
