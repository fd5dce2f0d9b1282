.subckt altshift_core vin vref vcm clk rst_n ph rst shift en t0 t1 t2 t3 t4 hiz_large
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dout vdd vss

* array held at vcm while rst_n is low
xhold rst_n rst shift rst_held shift_held vdd vss altshift_hold

xboot vin vcm ph rst_held shift_held g_rst g_shift b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32 vdd vss
+ altshift_bootstrap

xdac top vcm b_s1 b_s2 b_s4 b_sx b_b8 b_b16 b_b32 b_l1 b_l2 b_l4 b_l8 b_ld g_rst g_shift rst_held vdd vss
+ altshift_cdac

xcomparator top vcm clk en t0 t1 t2 t3 t4 dout vdd vss altshift_comparator

* trim residual centred on zero in conversion
xcentre top hiz_large vss altshift_centre

* small side, bits 6 to 4 after the shift, floating while the sampling switches are closed
xdrv_s1 b_s1 vref ph d4 vdd vss altshift_driver
xdrv_s2 b_s2 vref ph d5 vdd vss altshift_driver
xdrv_s4 b_s4 vref ph d6 vdd vss altshift_driver
xdrv_sx b_sx vref ph vss vdd vss altshift_driver

* large side, bits 9 to 7
xdrv_b8 b_b8 vref hiz_large d7 vdd vss altshift_driver
xdrv_b16 b_b16 vref hiz_large d8 vdd vss altshift_driver
xdrv_b32 b_b32 vref hiz_large d9 vdd vss altshift_driver

* lsb side, never floating
xdrv_l1 b_l1 vref vss d0 vdd vss altshift_driver
xdrv_l2 b_l2 vref vss d1 vdd vss altshift_driver
xdrv_l4 b_l4 vref vss d2 vdd vss altshift_driver
xdrv_l8 b_l8 vref vss d3 vdd vss altshift_driver
xdrv_ld b_ld vref vss vss vdd vss altshift_driver

.ends altshift_core
