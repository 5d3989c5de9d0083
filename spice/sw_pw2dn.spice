* sw_pw2dn: p-well to deep n-well junction of a switch
* The kit's card with rs = 900 (1.3 ohm for a 694 um2 well) in place of 900e-12. The kit's value
* leaves 1e-12 ohm in series with the floating p-well, and ngspice then loses that node (a false
* 29 uA at DC, time step too small in transient). Every other value and corner parameter is the kit's.
.subckt sw_pw2dn a c area=1 perim=1
D1 a c sw_pw2dn_junction area='area' pj='perim'
.model sw_pw2dn_junction d level=3 tlevc=1 area=1e12
+ cj='sw_pw_dnw_cj*1e-12' mj=0.33982 pb=0.58758 cjsw='3.743e-10*1e-6*sw_func_pw_dnw_cj' mjsw=0.23357
+ php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 rs=900 ik=2.08e3 ikr=0
+ bv='16.38/(1+0.3*(sw_func_pw_dnw_cj-1))' ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
+ tcv=0 gap1=0.000473 gap2=1110
.ends sw_pw2dn
