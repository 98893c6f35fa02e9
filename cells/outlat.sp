.subckt outlat so opn_n stb q vdd vss
* SENSE OUTPUT INVERTER
xpin son so vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnin son so vss vss sg13_lv_nmos w=0.15u l=0.13u

* CLOCKED INVERTER
* A read-0 sets mem through the pull-up while OPN is open, a read-1 clears it through the pull-down
* while STB is high. Both stacks hang on the one data gate son, so they never fight.
xpdat pu son vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpopn mem opn_n pu vdd sg13_lv_pmos w=1.0u l=0.13u
xnstb mem stb pd vss sg13_lv_nmos w=0.6u l=0.13u
xndat pd son vss vss sg13_lv_nmos w=0.6u l=0.13u

* KEEPER
* Fed from a small inverter of its own rather than from Q, so a strobe flips the loop without waiting for
* the Q driver. Minimum devices in series on both sides, so either stack overwrites it within a strobe at
* 0.855 V, slow and cold, and with a fast NMOS against a slow PMOS.
xpfb memb mem vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnfb memb mem vss vss sg13_lv_nmos w=0.15u l=0.13u
xpkeep1 mem memb pk vdd sg13_lv_pmos w=0.15u l=0.13u
xpkeep2 pk memb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xnkeep1 mem memb nk1 vss sg13_lv_nmos w=0.15u l=0.13u
xnkeep2 nk1 memb nk2 vss sg13_lv_nmos w=0.15u l=0.13u
xnkeep3 nk2 memb vss vss sg13_lv_nmos w=0.15u l=0.13u

* OUTPUT DRIVER
xpq q mem vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnq q mem vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends
