.subckt chargepump up upb dn dnb trim0 trim1 trim2 trim3 en ibias vctrl vdd vss

* enable and trim inverters
xpenb enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnenb enb en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xptrim0 trim0b trim0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xntrim0 trim0b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xptrim1 trim1b trim1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xntrim1 trim1b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xptrim2 trim2b trim2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xntrim2 trim2b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xptrim3 trim3b trim3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xntrim3 trim3b trim3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* bias input
xpinsw pin enb ibias vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; at 1 um the bias output was squeezed to 0.3 v at slow and -40 c
xpin pin pin vdd vdd sg13_lv_pmos w=22u l=0.5u ng=22 ; 22 fingers against 9 + 7 place the codes across the current that the gain trim asks at every corner and temperature end
xpinoff pin en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* trim3, x16/9
xp3base n3c pin vdd vdd sg13_lv_pmos w=9u l=0.5u ng=9
xp3leg p3leg pin vdd vdd sg13_lv_pmos w=7u l=0.5u ng=7
xn3sw n3c trim3 p3leg vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp3sw n3c trim3b p3leg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn3c n3c n3c n3 vss sg13_lv_nmos w=3u l=0.5u ng=3
xn3 n3 n3 vss vss sg13_lv_nmos w=3u l=0.5u ng=3

* trim2, x4/3
xn2base n2base n3 vss vss sg13_lv_nmos w=3u l=0.5u ng=3
xn2basec p2 n3c n2base vss sg13_lv_nmos w=3u l=0.5u ng=3
xn2leg n2leg n3 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xn2legc n2legc n3c n2leg vss sg13_lv_nmos w=1u l=0.5u ng=1
xp2sw p2 trim2b n2legc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xp2 p2 p2 vdd vdd sg13_lv_pmos w=13u l=0.5u ng=13

* trim1, x15/13
xp1base n1c p2 vdd vdd sg13_lv_pmos w=13u l=0.5u ng=13
xp1leg p1leg p2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
xn1sw n1c trim1 p1leg vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1sw n1c trim1b p1leg vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn1c n1c n1c n1 vss sg13_lv_nmos w=13u l=0.5u ng=13
xn1 n1 n1 vss vss sg13_lv_nmos w=13u l=0.5u ng=13

* trim0, x14/13
xn0base n0base n1 vss vss sg13_lv_nmos w=13u l=0.5u ng=13
xn0basec vbp n1c n0base vss sg13_lv_nmos w=13u l=0.5u ng=13
xn0leg n0leg n1 vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xn0legc n0legc n1c n0leg vss sg13_lv_nmos w=1u l=0.5u ng=1
xp0sw vbp trim0b n0legc vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* up reference, half the pump current
xpvbpen vbps enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xpvbp vbp vbp vbps vdd sg13_lv_pmos w=16u l=0.5u ng=8
xpvbpoff vbp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* down reference, a quarter of the pump current plus the replica correction
xpvbnen vbnps enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpvbn vbn vbp vbnps vdd sg13_lv_pmos w=8u l=0.5u ng=4
xnvbn vbn vbn vbns vss sg13_lv_nmos w=4u l=1u ng=2
xnvbnen vbns en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnvbnoff vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* amplifier tail reference, 1 uA
xptail ntail pin vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5
xntail ntail ntail vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xntailoff ntail enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* replica branch at half scale
xprepen repps enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xprep repp vbp repps vdd sg13_lv_pmos w=16u l=0.5u ng=8
xprepsw rep vss repp vdd sg13_lv_pmos w=1u l=0.13u ng=2
xnrepsw rep vdd repn vss sg13_lv_nmos w=0.5u l=0.13u ng=2
xnrep repn vbn repns vss sg13_lv_nmos w=8u l=1u ng=4
xnrepen repns en vss vss sg13_lv_nmos w=2u l=0.13u ng=2
* rep is clamped while disabled, since a floating node upset the dc solution. a switch to vctrl
* here instead passed 1.2 na of replica leakage into vctrl at 125 c.
xnrepoff rep enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* dominant pole of the replica loop
xcrep rep vss cap_cmim w=18u l=18u

* replica amplifier, pushes current into vbn until rep sits at vctrl
xnrepa_tail repa_s ntail vss vss sg13_lv_nmos w=4u l=0.5u ng=4
xnrepa_plus repa_plus rep repa_s vss sg13_lv_nmos w=8u l=1u ng=4
xnrepa_minus repa_minus vctrl repa_s vss sg13_lv_nmos w=8u l=1u ng=4
xprepa_plus repa_plus repa_plus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xprepa_minus repa_minus repa_minus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xprepa_out vbn repa_plus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xprepa_fold repa_fold repa_minus vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xnrepa_fold repa_fold repa_fold vss vss sg13_lv_nmos w=1u l=1u ng=1
xnrepa_out vbn repa_fold vss vss sg13_lv_nmos w=1u l=1u ng=1

* output sources
xpupen ups enb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xpup pup vbp ups vdd sg13_lv_pmos w=32u l=0.5u ng=16
xndn ndn vbn dns vss sg13_lv_nmos w=16u l=1u ng=8
xndnen dns en vss vss sg13_lv_nmos w=4u l=0.13u ng=4

* off state, both sources reverse biased
xnupoff ups enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xpdnoff dns en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* switch drivers
* the drivers gate every switch with en, because a disabled pump with up high
* otherwise leaked the up source's drain junction into vctrl (3 na at slow).
* nor pull-ups are wide and nand pull-downs narrow so that both vctrl switches
* turn on within a few ps of each other.
xpupon_a upong up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpupon_b upong en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnupon_a upong up upon_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xnupon_b upon_x en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpupoff_a upoff_x upb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpupoff_b upoffg enb upoff_x vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xnupoff_a upoffg upb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xnupoff_b upoffg enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpdnon_a dnon_x dnb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xpdnon_b dnong enb dnon_x vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
xndnon_a dnong dnb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xndnon_b dnong enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xpdnoff_a dnoffg dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xpdnoff_b dnoffg en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xndnoff_a dnoffg dn dnoff_x vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xndnoff_b dnoff_x en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* steering switches
xpupon vctrl upong pup vdd sg13_lv_pmos w=2u l=0.13u ng=4
xpupoff dump upoffg pup vdd sg13_lv_pmos w=2u l=0.13u ng=4
xndnon vctrl dnong ndn vss sg13_lv_nmos w=1u l=0.13u ng=4
xndnoff dump dnoffg ndn vss sg13_lv_nmos w=1u l=0.13u ng=4

* dump buffer, unity gain, 16 uA tail
xndump_tail dump_s ntail vss vss sg13_lv_nmos w=16u l=0.5u ng=16
xndump_plus dump_m vctrl dump_s vss sg13_lv_nmos w=16u l=0.5u ng=4
xndump_minus dump dump dump_s vss sg13_lv_nmos w=16u l=0.5u ng=4
xpdump_diode dump_m dump_m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpdump_out dump dump_m vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcdump dump vss cap_cmim w=10u l=10u

* wire loads
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_trim0 trim0 vss 1f
cw_trim1 trim1 vss 1f
cw_trim2 trim2 vss 1f
cw_trim3 trim3 vss 1f
cw_trim0b trim0b vss 1f
cw_trim1b trim1b vss 1f
cw_trim2b trim2b vss 1f
cw_trim3b trim3b vss 1f
cw_en en vss 2f
cw_enb enb vss 3f
cw_ibias ibias vss 3f
cw_vctrl vctrl vss 5f
cw_pin pin vss 5f
cw_n3 n3 vss 3f
cw_n3c n3c vss 3f
cw_p3leg p3leg vss 1f
cw_n2base n2base vss 1f
cw_n2leg n2leg vss 1f
cw_n2legc n2legc vss 1f
cw_p2 p2 vss 4f
cw_n1 n1 vss 4f
cw_n1c n1c vss 4f
cw_p1leg p1leg vss 1f
cw_n0base n0base vss 1f
cw_n0leg n0leg vss 1f
cw_n0legc n0legc vss 1f
cw_vbp vbp vss 9f
cw_vbps vbps vss 1f
cw_vbnps vbnps vss 1f
cw_vbns vbns vss 1f
cw_vbn vbn vss 6f
cw_ntail ntail vss 4f
cw_repp repp vss 1f
cw_repps repps vss 1f
cw_repn repn vss 1f
cw_repns repns vss 1f
cw_rep rep vss 20f
cw_repa_s repa_s vss 1f
cw_repa_plus repa_plus vss 1f
cw_repa_minus repa_minus vss 1f
cw_repa_fold repa_fold vss 1f
cw_upong upong vss 3f
cw_upoffg upoffg vss 3f
cw_dnong dnong vss 3f
cw_dnoffg dnoffg vss 3f
cw_upon_x upon_x vss 1f
cw_upoff_x upoff_x vss 1f
cw_dnon_x dnon_x vss 1f
cw_dnoff_x dnoff_x vss 1f
cw_pup pup vss 5f
cw_ups ups vss 3f
cw_ndn ndn vss 3f
cw_dns dns vss 2f
cw_dump dump vss 15f
cw_dump_s dump_s vss 2f
cw_dump_m dump_m vss 2f
.ends chargepump
