* Foudra main array, drawn

* Same units and enables as foudra_array, without its wire load estimates, because the
* extracted layout carries the wiring

.subckt foudra_main_array p_drv m_drv en[8] en[7] en[6] en[5] en[4] en[3] en[2] en[1] en[0]
+ top_p top_m vdd vss

* Separate instances, so that every unit draws its own mismatch
* thermometer segments of four units
xunit0 p_drv m_drv en[8] top_p top_m vdd vss foudra_unit
xunit1 p_drv m_drv en[8] top_p top_m vdd vss foudra_unit
xunit2 p_drv m_drv en[8] top_p top_m vdd vss foudra_unit
xunit3 p_drv m_drv en[8] top_p top_m vdd vss foudra_unit
xunit4 p_drv m_drv en[7] top_p top_m vdd vss foudra_unit
xunit5 p_drv m_drv en[7] top_p top_m vdd vss foudra_unit
xunit6 p_drv m_drv en[7] top_p top_m vdd vss foudra_unit
xunit7 p_drv m_drv en[7] top_p top_m vdd vss foudra_unit
xunit8 p_drv m_drv en[6] top_p top_m vdd vss foudra_unit
xunit9 p_drv m_drv en[6] top_p top_m vdd vss foudra_unit
xunit10 p_drv m_drv en[6] top_p top_m vdd vss foudra_unit
xunit11 p_drv m_drv en[6] top_p top_m vdd vss foudra_unit
xunit12 p_drv m_drv en[5] top_p top_m vdd vss foudra_unit
xunit13 p_drv m_drv en[5] top_p top_m vdd vss foudra_unit
xunit14 p_drv m_drv en[5] top_p top_m vdd vss foudra_unit
xunit15 p_drv m_drv en[5] top_p top_m vdd vss foudra_unit
xunit16 p_drv m_drv en[4] top_p top_m vdd vss foudra_unit
xunit17 p_drv m_drv en[4] top_p top_m vdd vss foudra_unit
xunit18 p_drv m_drv en[4] top_p top_m vdd vss foudra_unit
xunit19 p_drv m_drv en[4] top_p top_m vdd vss foudra_unit
xunit20 p_drv m_drv en[3] top_p top_m vdd vss foudra_unit
xunit21 p_drv m_drv en[3] top_p top_m vdd vss foudra_unit
xunit22 p_drv m_drv en[3] top_p top_m vdd vss foudra_unit
xunit23 p_drv m_drv en[3] top_p top_m vdd vss foudra_unit
xunit24 p_drv m_drv en[2] top_p top_m vdd vss foudra_unit
xunit25 p_drv m_drv en[2] top_p top_m vdd vss foudra_unit
xunit26 p_drv m_drv en[2] top_p top_m vdd vss foudra_unit
xunit27 p_drv m_drv en[2] top_p top_m vdd vss foudra_unit

* binary LSBs
xunit28 p_drv m_drv en[1] top_p top_m vdd vss foudra_unit
xunit29 p_drv m_drv en[1] top_p top_m vdd vss foudra_unit
xunit30 p_drv m_drv en[0] top_p top_m vdd vss foudra_unit

.ends foudra_main_array
