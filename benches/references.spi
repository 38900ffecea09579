* LOGIC SUPPLY
Vlogic vlogic 0 {vdd}

* REFERENCES
* 5 ohm and 100 pF stand for a reference buffer and its bypass.
Vrefp refp_source 0 0.9
Rrefp refp_source vrefp 5
Crefp vrefp 0 100p
Vrefn refn_source 0 0.3
Rrefn refn_source vrefn 5
Crefn vrefn 0 100p
Vcm cm_source 0 0.6
Rcm cm_source vcm 5
Ccm vcm 0 100p

* NEXT STAGE INPUT COMMON MODE
* 5 ohm and 100 pF stand for its source.
Vcmi_next cmi_source 0 0.3
Rcmi_next cmi_source cmi_next 5
Ccmi_next cmi_next 0 100p

* SOLVER
* 1 Tohm from every node to ground gives the next stage's floating plates an operating point. It moves
* no charge that a bench reads by more than a microvolt.
.option rshunt=1e12
