* Foudra core

.subckt foudra_core lo_in bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0] trim[2] trim[1] trim[0]
+ main_p main_m peak_p peak_m vdd vddd vss

* LO delay lines: the peaking one is trimmed, the main one is an identical replica
* held at code 4 (100), so both paths track over corners
xdelay_peak lo_in peak_lo trim[2] trim[1] trim[0] vdd vss foudra_delay_line
xdelay_main lo_in main_lo vdd vss vss vdd vss foudra_delay_line

* LO buffers
xbuffer_main main_lo main_p_pdrv main_p_ndrv main_m_pdrv main_m_ndrv vdd vss foudra_lo_buffer
xbuffer_peak peak_lo peak_p_pdrv peak_p_ndrv peak_m_pdrv peak_m_ndrv vdd vss foudra_lo_buffer

* Arrays
xarray_main main_p_pdrv main_p_ndrv main_m_pdrv main_m_ndrv
+ main_en[8] main_en[7] main_en[6] main_en[5] main_en[4] main_en[3] main_en[2] main_en[1] main_en[0]
+ main_p main_m vdd vss foudra_array
xarray_peak peak_p_pdrv peak_p_ndrv peak_m_pdrv peak_m_ndrv
+ peak_en[8] peak_en[7] peak_en[6] peak_en[5] peak_en[4] peak_en[3] peak_en[2] peak_en[1] peak_en[0]
+ peak_p peak_m vdd vss foudra_array

* Decoder, on its own supply
xdecoder bb_clk rst_n acw[5] acw[4] acw[3] acw[2] acw[1] acw[0]
+ main_en[8] main_en[7] main_en[6] main_en[5] main_en[4] main_en[3] main_en[2] main_en[1] main_en[0]
+ peak_en[8] peak_en[7] peak_en[6] peak_en[5] peak_en[4] peak_en[3] peak_en[2] peak_en[1] peak_en[0]
+ vddd vss foudra_decoder

* Wire load estimates: LO input split, delay line to buffer
cwire_lo_in lo_in vss 20f
cwire_main_lo main_lo vss 15f
cwire_peak_lo peak_lo vss 15f

.ends foudra_core
