* lullwake listener: analog top with the sequencer's core-domain drivers
* the sequencer itself is a d_cosim instance in each deck, between the
* bridges named here
.subckt lw_listener in irefp vcm vth clk rst_n en ready wake
+ seq_bias_en seq_amp_rst seq_fast seq_ready seq_wake det_in bias_ok_in vcore vdd vss
xafe in irefp vcm vth bias_en amp_rst fast det bias_ok vcore vdd vss lw_afe

* sequencer output cells
xbufbias bias_en seq_bias_en vcore vss sg13g2_buf_1
xbufrst amp_rst seq_amp_rst vcore vss sg13g2_buf_1
xbuffast fast seq_fast vcore vss sg13g2_buf_1
xbufready ready seq_ready vcore vss sg13g2_buf_1
xbufwake wake seq_wake vcore vss sg13g2_buf_1

* sequencer input cells
xbufdet det_in det vcore vss sg13g2_buf_1
xbufok bias_ok_in bias_ok vcore vss sg13g2_buf_1
.ends lw_listener
