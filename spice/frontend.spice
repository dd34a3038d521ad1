* corspin front end: spinning switches, sequencer drivers, two channels, summer, bias

* The sequencer runs in d_cosim (Icarus). Its model card, spin_sequencer,
* comes with the testbench, because the compiled file's path belongs to the run.

.include channel.spice
.include summer.spice

* The spin switches, their drivers and the bias take the frontend's own
* mismatch_factor; channels and summer take theirs (see channel.spice).
.subckt frontend c1 c2 c3 c4 bias_in bias_out outp outn track clk rst_n ibench vdd vss
+ mismatch_factor=1 dda_factor=1 sampler_factor=1 summer_factor=1

* clock and reset into the sequencer
xclkbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__buf_2
xrstbuf rst_n vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_2

* One threshold only: a bridge that outputs X between two thresholds clocks
* the sequencer twice per edge.
aclkin [clk_buf rst_buf] [dclk drst] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aseq [dclk drst] [db4 db3 db2 db1 ds4 ds3 ds2 ds1 daz_a daz_b dazb_a dazb_b dxfer_a dxfer_b dclr dstore dtrack
+ dbypass_a dbypass_b] spin_sequencer
aout [db4 db3 db2 db1 ds4 ds3 ds2 ds1 daz_a daz_b dazb_a dazb_b dxfer_a dxfer_b dclr dstore dtrack
+ dbypass_a dbypass_b]
+ [rb4 rb3 rb2 rb1 rs4 rs3 rs2 rs1 raz_a raz_b razb_a razb_b rxfer_a rxfer_b rclr rstore rtrack
+ rbypass_a rbypass_b] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* switch drivers on the analog supply
xbufb1 rb1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xbufb2 rb2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xbufb3 rb3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xbufb4 rb4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xbufs1 rs1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_2
xbufs2 rs2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xbufs3 rs3 vss vss vdd vdd s3 sky130_fd_sc_hd__buf_2
xbufs4 rs4 vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2
xbufaza raz_a vss vss vdd vdd az_a sky130_fd_sc_hd__buf_2
xbufazb raz_b vss vss vdd vdd az_b sky130_fd_sc_hd__buf_2
xbufazba razb_a vss vss vdd vdd azb_a sky130_fd_sc_hd__buf_2
xbufazbb razb_b vss vss vdd vdd azb_b sky130_fd_sc_hd__buf_2
xbufxa rxfer_a vss vss vdd vdd xfer_a sky130_fd_sc_hd__buf_2
xbufxb rxfer_b vss vss vdd vdd xfer_b sky130_fd_sc_hd__buf_2
xbufclr rclr vss vss vdd vdd clr sky130_fd_sc_hd__buf_2
xbufst rstore vss vss vdd vdd store sky130_fd_sc_hd__buf_2
xbuftr rtrack vss vss vdd vdd track sky130_fd_sc_hd__buf_2
xbufbya rbypass_a vss vss vdd vdd bypass_a sky130_fd_sc_hd__buf_2
xbufbyb rbypass_b vss vss vdd vdd bypass_b sky130_fd_sc_hd__buf_2

* plate bias: current in at Ck, out at the opposite contact
xbin1 bias_in c1 b1 vdd vss tgate_bias
xbin2 bias_in c2 b2 vdd vss tgate_bias
xbin3 bias_in c3 b3 vdd vss tgate_bias
xbin4 bias_in c4 b4 vdd vss tgate_bias
xbout1 c3 bias_out b1 vdd vss tgate_bias
xbout2 c4 bias_out b2 vdd vss tgate_bias
xbout3 c1 bias_out b3 vdd vss tgate_bias
xbout4 c2 bias_out b4 vdd vss tgate_bias

* sense pairs: channel A in phi1 and phi3, channel B in phi2 and phi4
xs1p c2 a_p s1 vdd vss tgate
xs1n c4 a_n s1 vdd vss tgate
xs3p c4 a_p s3 vdd vss tgate
xs3n c2 a_n s3 vdd vss tgate
xs2p c3 b_p s2 vdd vss tgate
xs2n c1 b_n s2 vdd vss tgate
xs4p c1 b_p s4 vdd vss tgate
xs4n c3 b_n s4 vdd vss tgate

xcha a_p a_n sp sn vcm ib_a az_a azb_a xfer_a bypass_a vdd vss channel dda_factor={dda_factor} sampler_factor={sampler_factor}
xchb b_p b_n sp sn vcm ib_b az_b azb_b xfer_b bypass_b vdd vss channel dda_factor={dda_factor} sampler_factor={sampler_factor}
xsum sp sn outp outn vcm clr store ib_s vdd vss summer mismatch_factor={summer_factor}
xbias ibench ib_a ib_b ib_s vcm vdd vss bias
.ends frontend
