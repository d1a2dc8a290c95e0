deser bench: clk_buf and deser, PRBS7 slicer bits, reset release stepped over two UI

.include spice/deser.spice
.include spice/wires/clk_buf_wires.spice
.include spice/wires/tspc_div2_wires.spice
.include spice/wires/rst_sync_wires.spice
.include spice/wires/demux2_wires.spice

.param trel=2n tdat=0.9n tdat1={tdat+781.25p} tdiv=1 tdiv_end=2

* supplies, each block apart so its current shows
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}
vdds vdds 0 {vdd}

* 640 MHz complementary clocks, 50 ohm sources
vckp ckp_s 0 pulse(0 {vdd} 0.5n 50p 50p 731.25p 1562.5p)
vckn ckn_s 0 pulse({vdd} 0 0.5n 50p 50p 731.25p 1562.5p)
rckp ckp_s ck_p 50
rckn ckn_s ck_n 50
xck ck_p ck_n ck0 ck180 vddck 0 clk_buf
xck_w ck0 ck180 0 clk_buf_wires

* slicers as clock loads, inputs parked near the summer common mode
vcmp sp 0 0.86
vcmn sn 0 0.84
vref sref 0 0.85
xsd0 sp sn sref sref ck0 qd0 qbd0 vdds 0 slicer
xse0 sn sp sref sref ck0 qe0 qbe0 vdds 0 slicer
xsd1 sp sn sref sref ck180 qd1 qbd1 vdds 0 slicer
xse1 sn sp sref sref ck180 qe1 qbe1 vdds 0 slicer

* slicer bits: PRBS7 data, an inverted and shifted PRBS7 as error bits. Phase 0 takes the even bits.
* Time 0 of each list is a ck0 (or ck180) rising edge, moved there by td.
vd0 d0_s 0 pwl(
+ 0 0 4667p 0 4708p {vdd} 6230p {vdd} 6270p 0 9355p 0 9395p {vdd} 10918p {vdd} 10957p 0 14042p 0
+ 14082p {vdd} 17168p {vdd} 17208p 0 18730p 0 18770p {vdd} 21855p {vdd} 21895p 0 23418p 0
+ 23458p {vdd} 24980p {vdd} 25020p 0 26542p 0 26582p {vdd} 29668p {vdd} 29708p 0 31230p 0
+ 31270p {vdd} 37480p {vdd} 37520p 0 39042p 0 39082p {vdd} 42168p {vdd} 42208p 0 46855p 0
+ 46895p {vdd} 49980p {vdd} 50020p 0 51542p 0 51582p {vdd} 53105p {vdd} 53145p 0 56230p 0
+ 56270p {vdd} 57792p {vdd} 57832p 0 59355p 0 59395p {vdd} 64042p {vdd} 64082p 0 65605p 0
+ 65645p {vdd} 70292p {vdd} 70332p 0 73418p 0 73458p {vdd} 76542p {vdd} 76582p 0 79668p 0
+ 79707p {vdd} 81230p {vdd} 81270p 0 82792p 0 82832p {vdd} 84355p {vdd} 84395p 0 85918p 0
+ 85958p {vdd} 87480p {vdd} 87520p 0 89042p 0 89082p {vdd}
+ ) td={tdat}
vd1 d1_s 0 pwl(
+ 0 0 9355p 0 9395p {vdd} 10918p {vdd} 10957p 0 18730p 0 18770p {vdd} 21855p {vdd} 21895p 0
+ 28105p 0 28145p {vdd} 29668p {vdd} 29708p 0 31230p 0 31270p {vdd} 32792p {vdd} 32832p 0
+ 37480p 0 37520p {vdd} 43730p {vdd} 43770p 0 46855p 0 46895p {vdd} 48418p {vdd} 48458p 0
+ 53105p 0 53145p {vdd} 54667p {vdd} 54708p 0 56230p 0 56270p {vdd} 59355p {vdd} 59395p 0
+ 62480p 0 62520p {vdd} 67168p {vdd} 67207p 0 68730p 0 68770p {vdd} 70292p {vdd} 70332p 0
+ 71855p 0 71895p {vdd} 73418p {vdd} 73458p 0 76542p 0 76582p {vdd} 84355p {vdd} 84395p 0
+ 85918p 0 85958p {vdd} 87480p {vdd} 87520p 0 93730p 0 93770p {vdd}
+ ) td={tdat1}
ve0 e0_s 0 pwl(
+ 0 0 4667p 0 4708p {vdd} 6230p {vdd} 6270p 0 7792p 0 7832p {vdd} 9355p {vdd} 9395p 0 10918p 0
+ 10957p {vdd} 14042p {vdd} 14082p 0 21855p 0 21895p {vdd} 23418p {vdd} 23458p 0 24980p 0
+ 25020p {vdd} 31230p {vdd} 31270p 0 35918p 0 35958p {vdd} 40605p {vdd} 40645p 0 42168p 0
+ 42208p {vdd} 45292p {vdd} 45332p 0 46855p 0 46895p {vdd} 49980p {vdd} 50020p 0 53105p 0
+ 53145p {vdd} 54667p {vdd} 54708p 0 57792p 0 57832p {vdd} 59355p {vdd} 59395p 0 60918p 0
+ 60957p {vdd} 62480p {vdd} 62520p 0 65605p 0 65645p {vdd} 67168p {vdd} 67207p 0 73418p 0
+ 73458p {vdd} 74980p {vdd} 75020p 0 78105p 0 78145p {vdd} 82792p {vdd} 82832p 0 85918p 0
+ 85958p {vdd} 87480p {vdd} 87520p 0 89042p 0 89082p {vdd} 92168p {vdd} 92207p 0 93730p 0
+ 93770p {vdd} 95292p {vdd} 95332p 0
+ ) td={tdat}
ve1 e1_s 0 pwl(
+ 0 {vdd} 1542p {vdd} 1582p 0 6230p 0 6270p {vdd} 9355p {vdd} 9395p 0 12480p 0 12520p {vdd}
+ 15605p {vdd} 15645p 0 17168p 0 17208p {vdd} 18730p {vdd} 18770p 0 20292p 0 20332p {vdd}
+ 21855p {vdd} 21895p 0 23418p 0 23458p {vdd} 24980p {vdd} 25020p 0 35918p 0 35958p {vdd}
+ 45292p {vdd} 45332p 0 46855p 0 46895p {vdd} 54667p {vdd} 54708p 0 57792p 0 57832p {vdd}
+ 64042p {vdd} 64082p 0 65605p 0 65645p {vdd} 67168p {vdd} 67207p 0 68730p 0 68770p {vdd}
+ 73418p {vdd} 73458p 0 79668p 0 79707p {vdd} 82792p {vdd} 82832p 0 84355p 0 84395p {vdd}
+ 89042p {vdd} 89082p 0 90605p 0 90645p {vdd} 92168p {vdd} 92207p 0 95292p 0 95332p {vdd}
+ ) td={tdat1}
rd0 d0_s d0 100
rd1 d1_s d1 100
re0 e0_s e0 100
re1 e1_s e1 100

* reset and the dividers' reset from the logic, asynchronous to the clocks
vrst rst_s 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
rrst rst_s rst 100
vdiv div_s 0 pwl(0 0 {tdiv} 0 {tdiv+50p} {vdd} {tdiv_end} {vdd} {tdiv_end+50p} 0)
rdiv div_s div_rst 100

xdes d0 e0 d1 e1 ck0 ck180 rst div_rst data0 data1 data2 data3 data4 data5 data6 data7
+ err0 err1 err2 err3 err4 err5 err6 err7 ck160 vdd 0 deser

* logic clock input and route
cl160 ck160 0 30f

* looser tolerances with 30 ps steps, checked against 10 ps steps at the defaults
.options reltol=3e-3 itl4=30 trtol=14

.control
set noaskquit
* A plain let inside the loop lands in that run's plot and is gone after the next tran.
* So the arrays that live across runs are made here, in the constants plot, and are
* only written by index; fixed scalars are kept as shell variables.
compose pd values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
compose pe values 0 1 0 0 0 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0 0 0 1 0 0 0 1 1 0 0 1 1 0 1 0 1 0 1 0 0 0 0 0 0 0 1 1 1 1 1 1 0 1 1 1 1 1 0 0 1 1 1 1 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 1 0 0 1 1 0 0 0 1 0 1 0 1 1 0 0 0 0 0 1 0 1 1 1 1 0 0 0 1 1 1 0 1 1 0 1 1 0 0 1 0 0 1 0 1 0
* Runs 0 to 2 step the release of rst. Run 3 releases rst as run 0 does, then raises div_rst
* and holds it over the dividers' reset, as the stopped logic would, and takes its words after
* that second release.
compose step values 0 1 2 0
compose delay values 1.000e-10 2.500e-10 1.000e-10 1.000e-10
compose div_case values 0 0 0 1
let period = 1.562500e-09
let nrun = length(step)
let nrel = 3
* div_rst rises 3.5 ns after the release, after rst_div has fallen, and falls 16 ns later,
* once ck160 runs again
let div_after = 3.5n
let div_hold = 16n
* div_rst's resets and its pulse width
let div_result = vector(2)
let wrong = vector(nrun)
let aligned = vector(nrun)
let latency = vector(nrun)
let got_d = vector(16)
let got_e = vector(16)
let run = vector(2)
* setup, hold, clk_buf current, deser current
let result = vector(4)
let result[0] = 1
let result[1] = 1

* where ck0 rises, from the edges after 1 ns because the run starts from zero and
* the buffers swing while the supply comes up. The skew is taken from the ck180 rise
* that follows that ck0 rise, since the first ck180 rise after 1 ns can come before it.
save v(vdd) v(ck0) v(ck180)
tran 10p 3.4n 0 10p uic
let half = v(vdd)[0]/2
set vh = "$&half"
meas tran t0 when v(ck0)=$vh rise=1 td=1n
meas tran t180 when v(ck180)=$vh rise=1 td=$&t0
let first = t0 - period
set tck0 = "$&first"
let skew_ps = (t180 - t0 - period/2)*1e12
set skew = "$&skew_ps"

save v(ck0) v(d0) v(d1) v(ck160) v(xdes.ck320_0) v(xdes.ck320_1) i(vdd) i(vddck)
+ v(xdes.rst_div) v(div_rst)
+ v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(err0) v(err1) v(err2) v(err3) v(err4) v(err5) v(err6) v(err7)

while run[0] < nrun
  let ri = run[0]
  let trel_r = $tck0 + 0.3n + step[ri]*period/3
  let tdat_r = $tck0 + delay[ri]
  let tstop = trel_r + 25.1n
  let tdiv_r = 1
  let tdiv_end_r = 2
  if div_case[ri] = 1
    let tdiv_r = trel_r + div_after
    let tdiv_end_r = tdiv_r + div_hold
    let tstop = tdiv_r + 31n
  end
  alterparam trel = $&trel_r
  alterparam tdat = $&tdat_r
  alterparam tdiv = $&tdiv_r
  alterparam tdiv_end = $&tdiv_end_r
  reset
  tran 30p $&tstop 0 30p uic
  let ri = run[0]
  let trel_r = $tck0 + 0.3n + step[ri]*period/3
  let tfrom = trel_r

  * div_rst: the dividers' reset must rise once, whatever div_rst does after it, and the
  * words are counted from its release
  if div_case[ri] = 1
    let tdiv_r = trel_r + div_after
    let held = v(xdes.rst_div) gt $vh
    let n = length(held)
    let late = time[1,n-1] gt tdiv_r
    let up = (held[1,n-1] gt held[0,n-2])*late
    let div_result[0] = floor(mean(up)*length(up) + 0.5)
    meas tran div_set when v(xdes.rst_div)=$vh rise=1 td=$&tdiv_r
    meas tran div_free when v(xdes.rst_div)=$vh fall=1 td=$&tdiv_r
    let div_result[1] = div_free - div_set
    let tfrom = div_free
  end

  * The release is retimed within two ck0 cycles and ck160 first rises about
  * 6 ns later. Its first two rising edges still carry stale bits, so the
  * words are taken at rises 3 and 4. Edges are counted from the release,
  * because the dividers can swing while the supply comes up.
  meas tran tw3 when v(ck160)=$vh rise=3 td=$&tfrom
  meas tran tw4 when v(ck160)=$vh rise=4 td=$&tfrom
  let k = 0
  while k < 8
    meas tran dv find v(data$&k) at=$&tw3
    meas tran ev find v(err$&k) at=$&tw3
    let got_d[k] = dv gt $vh
    let got_e[k] = ev gt $vh
    meas tran dv find v(data$&k) at=$&tw4
    meas tran ev find v(err$&k) at=$&tw4
    let i = k + 8
    let got_d[i] = dv gt $vh
    let got_e[i] = ev gt $vh
    let k = k + 1
  end

  * best word alignment, data and error bits at one offset
  let best = 99
  let best_at = 0
  let s = 0
  while s < length(pd) - 16
    let n = 0
    let i = 0
    while i < 16
      let n = n + (got_d[i] ne pd[s + i]) + (got_e[i] ne pe[s + i])
      let i = i + 1
    end
    if n < best
      let best = n
      let best_at = s
    end
    let s = s + 1
  end
  let wrong[ri] = best

  * Latency from the ck0 edge that sampled data0's bit to the ck160 edge that presents it,
  * and the alignment as the whole ck0 periods between them. A release that changes either
  * has moved the word boundary.
  let latency[ri] = tw3 - ($tck0 + floor(best_at/2)*period)
  let aligned[ri] = 2*floor(latency[ri]/period + 0.5)
  let dly_ps = delay[ri]*1e12
  let rel_ps = 300 + step[ri]*period/3*1e12
  let lat_ps = latency[ri]*1e12
  if div_case[ri] = 1
    echo "run $&ri: div_rst 3.5 ns after the release of run 0, data delay $&dly_ps ps, data0 holds bit $&best_at, latency $&lat_ps ps, wrong $&best"
  else
    echo "run $&ri: release $&rel_ps ps after ck0, data delay $&dly_ps ps, data0 holds bit $&best_at, latency $&lat_ps ps, wrong $&best"
  end
  if ri = 0
    meas tran ick avg i(vddck) from=$&tw3 to=$&tw4
    meas tran ides avg i(vdd) from=$&tw3 to=$&tw4
    let result[2] = -ick
    let result[3] = -ides
  end

  * demux A timing at both edges of each phase's divided clock, against the
  * grid on which that phase's bits change
  if ((delay[ri] lt 120p) or (delay[ri] gt 200p)) and (div_case[ri] eq 0)
    let ph = 0
    while ph < 2
      meas tran tx when v(d$&ph)=$vh cross=2
      meas tran ter when v(xdes.ck320_$&ph)=$vh rise=3 td=$&trel_r
      meas tran tef when v(xdes.ck320_$&ph)=$vh fall=3 td=$&trel_r
      let since_r = ter - tx - period*floor((ter - tx)/period)
      let since_f = tef - tx - period*floor((tef - tx)/period)
      let late = since_r
      if since_f lt late
        let late = since_f
      end
      let early = period - since_r
      if period - since_f lt early
        let early = period - since_f
      end
      if delay[ri] gt 200p
        if late lt result[0]
          let result[0] = late
        end
      else
        if early lt result[1]
          let result[1] = early
        end
      end
      let ph = ph + 1
    end
  end

  let run[0] = run[0] + 1
end

* every release must hold the first run's alignment and latency
let order_errors = 0
let div_rst_order_errors = 0
let ri = 0
while ri < nrun
  let fault = wrong[ri]
  if (aligned[ri] ne aligned[0]) or (abs(latency[ri] - latency[0]) gt period/4)
    let fault = fault + 1
  end
  if div_case[ri] = 1
    let div_rst_order_errors = div_rst_order_errors + fault
  else
    let order_errors = order_errors + fault
  end
  let ri = ri + 1
end
let div_resets = div_result[0]
let div_rst_order_errors = div_rst_order_errors + abs(div_resets - 1)
let released = aligned[0,nrel-1]
let alignment_spread = vecmax(released) - vecmin(released)
let released = latency[0,nrel-1]
let latency_spread_ps = (vecmax(released) - vecmin(released))*1e12
let div_rst_latency_ps = (latency[nrel] - latency[0])*1e12
let div_rst_pulse_ns = div_result[1]*1e9
let div_rst_high_ns = div_hold*1e9
let setup_ps = result[0]*1e12
let hold_ps = result[1]*1e12
let latency_ns = latency[0]*1e9
let clk_buf_ma = result[2]*1e3
let deser_ma = result[3]*1e3
echo "order_errors = $&order_errors"
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "latency_ns = $&latency_ns"
echo "alignment_spread = $&alignment_spread"
echo "div_rst_order_errors = $&div_rst_order_errors"
echo "div_rst_resets = $&div_resets"
echo "div_rst_pulse_ns = $&div_rst_pulse_ns"
echo "div_rst_high_ns = $&div_rst_high_ns"
echo "div_rst_latency_ps = $&div_rst_latency_ps"
echo "latency_spread_ps = $&latency_spread_ps"
echo "skew_ps = $skew"
echo "clk_buf_ma = $&clk_buf_ma"
echo "deser_ma = $&deser_ma"
.endc
.end
