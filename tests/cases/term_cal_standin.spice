* Stand-in for term_cal in the termination bench's tests: the front end's termination at a tenth
* of its size, ideal currents and a behavioural clocked comparator with an input offset (volts)
.subckt term_cal trim0 trim1 trim2 trim3 trim4 rref cal_clk cal_swap cal_en cal_out nbias vdd vss
+ offset=0

* replica: every device of the front end's termination with m=0.1, so ten times its resistance
XRF rp rn vss rppd w=4u l=1.62u m=0.1 b=0
XRL0A rp leg0a vss rppd w=1u l=16.4u m=0.1 b=0
XMT0N leg0a trim0 leg0b vss sg13_lv_nmos w=22.5u l=0.13u ng=5 m=0.1
XMT0P leg0b trimb0 leg0a leg0a sg13_lv_pmos w=22.5u l=0.13u ng=5 m=0.1
XRL0B leg0b rn vss rppd w=1u l=16.4u m=0.1 b=0
XMI0N trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI0P trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRL1A rp leg1a vss rppd w=1u l=8.1u m=0.1 b=0
XMT1N leg1a trim1 leg1b vss sg13_lv_nmos w=45u l=0.13u ng=10 m=0.1
XMT1P leg1b trimb1 leg1a leg1a sg13_lv_pmos w=45u l=0.13u ng=10 m=0.1
XRL1B leg1b rn vss rppd w=1u l=8.1u m=0.1 b=0
XMI1N trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI1P trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRL2A rp leg2a vss rppd w=1u l=3.9u m=0.1 b=0
XMT2N leg2a trim2 leg2b vss sg13_lv_nmos w=90u l=0.13u ng=20 m=0.1
XMT2P leg2b trimb2 leg2a leg2a sg13_lv_pmos w=90u l=0.13u ng=20 m=0.1
XRL2B leg2b rn vss rppd w=1u l=3.9u m=0.1 b=0
XMI2N trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI2P trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRL3A rp leg3a vss rppd w=1u l=1.82u m=0.1 b=0
XMT3N leg3a trim3 leg3b vss sg13_lv_nmos w=180u l=0.13u ng=40 m=0.1
XMT3P leg3b trimb3 leg3a leg3a sg13_lv_pmos w=180u l=0.13u ng=40 m=0.1
XRL3B leg3b rn vss rppd w=1u l=1.82u m=0.1 b=0
XMI3N trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI3P trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XRL4A rp leg4a vss rppd w=2u l=1.81u m=0.1 b=0
XMT4N leg4a trim4 leg4b vss sg13_lv_nmos w=360u l=0.13u ng=80 m=0.1
XMT4P leg4b trimb4 leg4a leg4a sg13_lv_pmos w=360u l=0.13u ng=80 m=0.1
XRL4B leg4b rn vss rppd w=2u l=1.81u m=0.1 b=0
XMI4N trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMI4P trimb4 trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* equal currents into the replica and the reference while cal_en is high, replica centred at 0.6 V
bon on vss v = 0.5 * (1 + tanh((v(cal_en) - 0.6) / 0.02))
bref vdd rref i = 300u * v(on)
btop vdd rp i = 300u * v(on)
bbot rn vss i = 300u * v(on)
vmid mid vss 0.6
rcp rp mid 10meg
rcn rn mid 10meg

* comparator: replica drop against the reference, inputs swapped by cal_swap, decided at the
* rising edge of cal_clk
bdiff diff vss v = (v(rp) - v(rn) - v(rref)) * (v(cal_swap) > 0.6 ? -1 : 1) + offset
bsign sign vss v = v(diff) > 0 ? 1 : 0
aadc [sign] [dsign] bridge_in
aclk [cal_clk] [dclk] clock_in
azero [zero_analog] [zero] bridge_in
vzero zero_analog vss 0
adff dsign dclk zero zero dq dqb flop
adac [dq] [cal_out] bridge_out
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5)
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.ends term_cal
