model output buffer: offset against temperature on a ptat input
.include corner.inc
.include model.inc

vsupply supply 0 {vdd}
rsupply supply vdd 10
bbuf1 vdd bbuf1 i = iunit*(temper+273.15)/300.15
bbuf2 vdd bbuf2 i = iunit*(temper+273.15)/300.15
venb enb 0 0
bvtap vtap 0 v = vtap27*(temper+273.15)/300.15
xbuf vdd 0 vtap vptat vptat bbuf1 bbuf2 enb out_buffer
xload vptat 0 cap_cmim w=36.5u l=36.5u

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 5
wrdata buffer.txt v(vtap) v(vptat)

* devices of the offset estimate at 27 c
option temp=27
op
print @n.xbuf.xpair_p.nsg13_hv_pmos[gm] @n.xbuf.xpair_p.nsg13_hv_pmos[ids]
print @n.xbuf.xmirror_o.nsg13_hv_nmos[gm] @n.xbuf.xmirror_o.nsg13_hv_nmos[ids]
.endc
.end
