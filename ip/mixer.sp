* ---------------------------------------------------------------------------
* mixer.sp    Top level of the mixer with its self-test path
* ---------------------------------------------------------------------------
* The deep n-well junctions of the drawn core are not extracted; wells, from
* the drawn areas, holds them beside it. The mirror gate is the iref pin.

.include models/junctions.spice
.include core.sp
.include wells.sp
.include ifbuf.sp
.include envdet.sp
.include strongarm.sp

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n iref bulk_en ith cmp_clk cmp_q det_en vdd vss

xcore   rf_p rf_n lo_p lo_n out_p out_n iref bulk_en pw_p pw_n vdd vss core
xwells  pw_p pw_n vdd vss wells
xifbuf  out_p out_n if_p if_n iref vdd vss ifbuf

* self-test path; det_en low holds the detector at rest
xenvdet if_p if_n ith det_p det_n iref det_en vdd vss envdet
xcmp    det_p det_n cmp_clk cmp_q vdd vss strongarm

.ends mixer
