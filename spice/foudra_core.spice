* Foudra core

.subckt foudra_core lo_in bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0] trim[2] trim[1] trim[0]
+ main_p main_m peak_p peak_m vdd vddd vss

* LO gates: the peaking path stops while the decoder holds every peak_en low, and
* the main path has an identical gate held running, so both paths keep one delay
xgate_peak lo_in peak_run peak_gated vdd vss foudra_lo_gate
xgate_main lo_in vdd main_gated vdd vss foudra_lo_gate

* LO delay lines: the peaking one is trimmed, the main one is an identical replica
* held at code 4 (100), so both paths track over corners
xdelay_peak peak_gated peak_lo trim[2] trim[1] trim[0] vdd vss foudra_delay_line
xdelay_main main_gated main_lo vdd vss vss vdd vss foudra_delay_line

* Phase compensation: each path's delay grows with its own array's code, against the
* switching units' charge term, so that the LO buffers' rails stay independent of the code
xcomp_main main_lo main_comp
+ main_en[8] main_en[7] main_en[6] main_en[5] main_en[4] main_en[3] main_en[2] main_en[1] main_en[0]
+ vdd vss foudra_phase_comp
xcomp_peak peak_lo peak_comp
+ peak_en[8] peak_en[7] peak_en[6] peak_en[5] peak_en[4] peak_en[3] peak_en[2] peak_en[1] peak_en[0]
+ vdd vss foudra_phase_comp

* LO buffers, one drive rail a side
xbuffer_main main_comp main_p_drv main_m_drv vdd vss foudra_lo_buffer
xbuffer_peak peak_comp peak_p_drv peak_m_drv vdd vss foudra_lo_buffer

* Arrays: both take the drawn array. The peaking array is the same 31 units, and as a
* schematic it lacked the drawn units' inner wiring, so it ran ahead of the main array
* and the two added out of phase (Design failures, "Extracted main array lags the
* schematic peaking array")
xarray_main main_p_drv main_m_drv
+ main_en[8] main_en[7] main_en[6] main_en[5] main_en[4] main_en[3] main_en[2] main_en[1] main_en[0]
+ main_p main_m vdd vss foudra_main_array
xarray_peak peak_p_drv peak_m_drv
+ peak_en[8] peak_en[7] peak_en[6] peak_en[5] peak_en[4] peak_en[3] peak_en[2] peak_en[1] peak_en[0]
+ peak_p peak_m vdd vss foudra_main_array

* Decoder, on its own supply
xdecoder bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0]
+ main_reg[8] main_reg[7] main_reg[6] main_reg[5] main_reg[4] main_reg[3] main_reg[2] main_reg[1] main_reg[0]
+ peak_reg[8] peak_reg[7] peak_reg[6] peak_reg[5] peak_reg[4] peak_reg[3] peak_reg[2] peak_reg[1] peak_reg[0]
+ peak_run vddd vss foudra_decoder

* Enable drivers: each enable runs past its units on a bus of about 0.4 pF (extraction
* of the drawn array) plus their gates, which a register's own output would take
* nanoseconds to swing
xdrive_main8 main_reg[8] vss vss vddd vddd main_en[8] sky130_fd_sc_hd__buf_8
xdrive_main7 main_reg[7] vss vss vddd vddd main_en[7] sky130_fd_sc_hd__buf_8
xdrive_main6 main_reg[6] vss vss vddd vddd main_en[6] sky130_fd_sc_hd__buf_8
xdrive_main5 main_reg[5] vss vss vddd vddd main_en[5] sky130_fd_sc_hd__buf_8
xdrive_main4 main_reg[4] vss vss vddd vddd main_en[4] sky130_fd_sc_hd__buf_8
xdrive_main3 main_reg[3] vss vss vddd vddd main_en[3] sky130_fd_sc_hd__buf_8
xdrive_main2 main_reg[2] vss vss vddd vddd main_en[2] sky130_fd_sc_hd__buf_8
xdrive_main1 main_reg[1] vss vss vddd vddd main_en[1] sky130_fd_sc_hd__buf_8
xdrive_main0 main_reg[0] vss vss vddd vddd main_en[0] sky130_fd_sc_hd__buf_8
xdrive_peak8 peak_reg[8] vss vss vddd vddd peak_en[8] sky130_fd_sc_hd__buf_8
xdrive_peak7 peak_reg[7] vss vss vddd vddd peak_en[7] sky130_fd_sc_hd__buf_8
xdrive_peak6 peak_reg[6] vss vss vddd vddd peak_en[6] sky130_fd_sc_hd__buf_8
xdrive_peak5 peak_reg[5] vss vss vddd vddd peak_en[5] sky130_fd_sc_hd__buf_8
xdrive_peak4 peak_reg[4] vss vss vddd vddd peak_en[4] sky130_fd_sc_hd__buf_8
xdrive_peak3 peak_reg[3] vss vss vddd vddd peak_en[3] sky130_fd_sc_hd__buf_8
xdrive_peak2 peak_reg[2] vss vss vddd vddd peak_en[2] sky130_fd_sc_hd__buf_8
xdrive_peak1 peak_reg[1] vss vss vddd vddd peak_en[1] sky130_fd_sc_hd__buf_8
xdrive_peak0 peak_reg[0] vss vss vddd vddd peak_en[0] sky130_fd_sc_hd__buf_8

* Wire load estimates: LO input split, gate to delay line, delay line to buffer
cwire_lo_in lo_in vss 20f
cwire_main_gated main_gated vss 10f
cwire_peak_gated peak_gated vss 10f
cwire_main_lo main_lo vss 15f
cwire_peak_lo peak_lo vss 15f

.ends foudra_core
