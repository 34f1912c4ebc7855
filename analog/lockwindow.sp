.subckt lockwindow up dn wide vdd vss

* comparison active
* small gates, since this hangs on the pfd outputs beside the pump drivers
xnup active_b up vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xndn active_b dn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpup nactive_1 up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xpdn active_b dn nactive_1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xiactive_n active active_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiactive_p active active_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* rc delay
* the rc gives about half of the threshold and the gates the rest; sized so that the threshold
* sits near 0.72 ns at typical and inside 0.5 to 1.0 ns at slow and fast
xidrive_n drive active_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xidrive_p drive active_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrdelay drive delayed vss rppd w=0.5u l=8u b=0
xcdelay delayed vss cap_cmim w=8u l=8u
xidelayed_n late_b delayed vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xidelayed_p late_b delayed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* flip-flop on the end of the comparison
* master follows late_b while the comparison is active, slave shows it until the next one ends
xtm_n master active late_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtm_p master active_b late_b vdd sg13_lv_pmos w=1u l=0.13u ng=1
ximaster_n master_b master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
ximaster_p master_b master vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xfm_p1 nfm_p master_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xfm_p2 master active nfm_p vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xfm_n2 master active_b nfm_n vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xfm_n1 nfm_n master_b vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xts_n slave active_b master_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xts_p slave active master_b vdd sg13_lv_pmos w=1u l=0.13u ng=1
xislave_n slave_b slave vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xislave_p slave_b slave vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xfs_p1 nfs_p slave_b vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xfs_p2 slave active_b nfs_p vdd sg13_lv_pmos w=0.3u l=0.26u ng=1
xfs_n2 slave active nfs_n vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xfs_n1 nfs_n slave_b vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1

* output
xiwide_n wide slave_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiwide_p wide slave_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* wire loads
cw_up up vss 1f
cw_dn dn vss 1f
cw_nactive_1 nactive_1 vss 0.1f
cw_active_b active_b vss 1f
cw_active active vss 1f
cw_drive drive vss 0.5f
cw_delayed delayed vss 1f
cw_late_b late_b vss 0.5f
cw_master master vss 0.5f
cw_master_b master_b vss 0.5f
cw_nfm_p nfm_p vss 0.1f
cw_nfm_n nfm_n vss 0.1f
cw_slave slave vss 0.5f
cw_slave_b slave_b vss 0.5f
cw_nfs_p nfs_p vss 0.1f
cw_nfs_n nfs_n vss 0.1f
cw_wide wide vss 1f

.ends lockwindow
