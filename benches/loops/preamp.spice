* PREAMP LOOP
* bias_ref gives the preamp its own corner current and vcm. The loop of preamp_core is opened
* between the amplifier output (drive) and the output node by a series voltage injection and a shunt
* current injection (Middlebrook); neither carries DC. The settling transient starts in precharge
* and, for run mode, releases rst at 20 ms as the host does.
vsup vdd 0 dc {vdd} pwl(0 0 0.5m {vdd})
vpd pd 0 0
vpdb pdb 0 dc {vdd} pwl(0 0 0.5m {vdd})
xbias vdd 0 pd pdb vcm ib_pre ib_f1 ib_f2 ib_f3 ib_f4 ib_rect ib_avg bias_ref
vpre_rst pre_rst_host 0 dc {vdd*precharge} pwl(0 {vdd} 20m {vdd} 20.001m {vdd*precharge})
vpre_rstb pre_rstb_host 0 dc {vdd*(1 - precharge)} pwl(0 0 20m 0 20.001m {vdd*(1 - precharge)})
rpre_rst pre_rst_host pre_rst 10k
rpre_rstb pre_rstb_host pre_rstb 10k
cpiezo inp 0 550p
cpre_load pre_out 0 0.5p
vinject drive pre_out dc 0 ac 0
iinject 0 drive dc 0 ac 0
xpre vdd 0 inp pre_out drive vcm ib_pre pd pdb pre_rst pre_rstb preamp_core
* preamp_core lives in the preamp cell file, which signoff loads for a deck that places preamp.
* This copy is unpowered and takes no part in the measurement.
xpre_cell 0 0 0 0 0 0 0 0 0 0 preamp
