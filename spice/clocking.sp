* Chopper clocking path
.subckt clocking vdd vss vddd rstn chop_sel fsel_sel ci1 ci1b ci2 ci2b co1 co2 fsel
* buffer chop_ctrl's outputs and RSTN as the placed cells would
xbuf_chop chop_lv chop_sel vddd vss sg13g2_buf_1
xbuf_fsel fsel_lv fsel_sel vddd vss sg13g2_buf_1
xbuf_rstn rstn_lv rstn vddd vss sg13g2_buf_1

* shift to VDD and make the phases
xup_chop vdd vss vddd chop_lv chop lvl_up
xup_fsel vdd vss vddd fsel_lv fsel lvl_up
xup_rstn vdd vss vddd rstn_lv rstn_hv lvl_up
xdrv vdd vss chop rstn_hv ci1 ci1b ci2 ci2b co1 co2 chop_drv
.ends
