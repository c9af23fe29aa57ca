* SCPA array, 31 units

.subckt foudra_array p_pdrv p_ndrv m_pdrv m_ndrv en[8] en[7] en[6] en[5] en[4] en[3] en[2] en[1] en[0]
+ top_p top_m vdd vss

* Separate instances, so that every unit draws its own mismatch
* thermometer segments of four units
xunit0 p_pdrv p_ndrv m_pdrv m_ndrv en[8] top_p top_m vdd vss foudra_unit
xunit1 p_pdrv p_ndrv m_pdrv m_ndrv en[8] top_p top_m vdd vss foudra_unit
xunit2 p_pdrv p_ndrv m_pdrv m_ndrv en[8] top_p top_m vdd vss foudra_unit
xunit3 p_pdrv p_ndrv m_pdrv m_ndrv en[8] top_p top_m vdd vss foudra_unit
xunit4 p_pdrv p_ndrv m_pdrv m_ndrv en[7] top_p top_m vdd vss foudra_unit
xunit5 p_pdrv p_ndrv m_pdrv m_ndrv en[7] top_p top_m vdd vss foudra_unit
xunit6 p_pdrv p_ndrv m_pdrv m_ndrv en[7] top_p top_m vdd vss foudra_unit
xunit7 p_pdrv p_ndrv m_pdrv m_ndrv en[7] top_p top_m vdd vss foudra_unit
xunit8 p_pdrv p_ndrv m_pdrv m_ndrv en[6] top_p top_m vdd vss foudra_unit
xunit9 p_pdrv p_ndrv m_pdrv m_ndrv en[6] top_p top_m vdd vss foudra_unit
xunit10 p_pdrv p_ndrv m_pdrv m_ndrv en[6] top_p top_m vdd vss foudra_unit
xunit11 p_pdrv p_ndrv m_pdrv m_ndrv en[6] top_p top_m vdd vss foudra_unit
xunit12 p_pdrv p_ndrv m_pdrv m_ndrv en[5] top_p top_m vdd vss foudra_unit
xunit13 p_pdrv p_ndrv m_pdrv m_ndrv en[5] top_p top_m vdd vss foudra_unit
xunit14 p_pdrv p_ndrv m_pdrv m_ndrv en[5] top_p top_m vdd vss foudra_unit
xunit15 p_pdrv p_ndrv m_pdrv m_ndrv en[5] top_p top_m vdd vss foudra_unit
xunit16 p_pdrv p_ndrv m_pdrv m_ndrv en[4] top_p top_m vdd vss foudra_unit
xunit17 p_pdrv p_ndrv m_pdrv m_ndrv en[4] top_p top_m vdd vss foudra_unit
xunit18 p_pdrv p_ndrv m_pdrv m_ndrv en[4] top_p top_m vdd vss foudra_unit
xunit19 p_pdrv p_ndrv m_pdrv m_ndrv en[4] top_p top_m vdd vss foudra_unit
xunit20 p_pdrv p_ndrv m_pdrv m_ndrv en[3] top_p top_m vdd vss foudra_unit
xunit21 p_pdrv p_ndrv m_pdrv m_ndrv en[3] top_p top_m vdd vss foudra_unit
xunit22 p_pdrv p_ndrv m_pdrv m_ndrv en[3] top_p top_m vdd vss foudra_unit
xunit23 p_pdrv p_ndrv m_pdrv m_ndrv en[3] top_p top_m vdd vss foudra_unit
xunit24 p_pdrv p_ndrv m_pdrv m_ndrv en[2] top_p top_m vdd vss foudra_unit
xunit25 p_pdrv p_ndrv m_pdrv m_ndrv en[2] top_p top_m vdd vss foudra_unit
xunit26 p_pdrv p_ndrv m_pdrv m_ndrv en[2] top_p top_m vdd vss foudra_unit
xunit27 p_pdrv p_ndrv m_pdrv m_ndrv en[2] top_p top_m vdd vss foudra_unit

* binary LSBs
xunit28 p_pdrv p_ndrv m_pdrv m_ndrv en[1] top_p top_m vdd vss foudra_unit
xunit29 p_pdrv p_ndrv m_pdrv m_ndrv en[1] top_p top_m vdd vss foudra_unit
xunit30 p_pdrv p_ndrv m_pdrv m_ndrv en[0] top_p top_m vdd vss foudra_unit

* Wire load estimates, taken from the capacitance extraction of the drawn main array:
* about 1.1 mm of met2 for each drive rail, an enable bus that runs past every
* unit, and the met4 top-plate straps. Only the straps' capacitance to ground is kept,
* because their coupling to the bottom plates lies across the unit capacitors.
cwire_p_pdrv p_pdrv vss 320f
cwire_p_ndrv p_ndrv vss 340f
cwire_m_pdrv m_pdrv vss 300f
cwire_m_ndrv m_ndrv vss 310f
cwire_top_p top_p vss 80f
cwire_top_m top_m vss 70f
cwire_en8 en[8] vss 275f
cwire_en7 en[7] vss 315f
cwire_en6 en[6] vss 315f
cwire_en5 en[5] vss 315f
cwire_en4 en[4] vss 315f
cwire_en3 en[3] vss 315f
cwire_en2 en[2] vss 315f
cwire_en1 en[1] vss 285f
cwire_en0 en[0] vss 215f

.ends foudra_array
