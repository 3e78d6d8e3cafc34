* ---------------------------------------------------------------------------
* core.sp    Transconductor, quad and both bulk drivers
* ---------------------------------------------------------------------------
* The drawn cell. Each p-well is driven by the driver of its own LO phase.
* The p-wells are ports, for the junctions of ip/wells.sp beside the core.
* The pair's gates, the tail and vg are core nets so that benches probe them
* alike on the schematic and on the extracted layout.

.include gm.sp
.include quad.sp
.include bulkdrv.sp
.include drvbias.sp

.subckt core rf_p rf_n lo_p lo_n out_p out_n iref bulk_en pw_p pw_n vdd vss

xgm   rf_p rf_n d_p d_n g_p g_n s_p s_n tail vg iref vlob vdd vss gm
xquad d_p d_n lo_p lo_n out_p out_n pw_p pw_n vlob vdd vss quad

* well drivers and their bias from iref
xdb   iref nb vdd vss drvbias
xbd_p lo_p pw_p d_p d_n bulk_en nb vdd vss bulkdrv
xbd_n lo_n pw_n d_p d_n bulk_en nb vdd vss bulkdrv

.ends core
