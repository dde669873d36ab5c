* pigota_sizes.spice
.param wf_pair=2u    l_pair=0.5u  ng_pair=6
.param wf_ncas=5u    l_ncas=0.5u  ng_ncas=4
.param wf_load=3u      l_load=0.5u
.param wf_pcas=5u    l_pcas=0.5u  ng_pcas=4
.param wf_tail=4u    l_tail=1u    ng_tail=14
.param wf_m6=5u      l_m6=0.3u    ng_m6=24
.param wf_m7=2u      l_m7=0.5u    ng_m7=12
.param w_ccf=13u     w_cce=10u
.param l_rz=7u
.param w_bnc=0.7u
