* stand-ins for biasref's outputs, which it does not give yet (pending rows brief:standin:ibias, brief:standin:mid and
* brief:standin:fbb): FBB (7/8 of the supply), MID (1/2) and the followers' taps Q3 (3/4) and Q1 (1/4) from one
* 1 Mohm divider on a leg supply of their own,
* and IBIAS from a shaped source on that supply,
* a flat part plus a PTAT part written with the simulator's temperature, so neither counts in i(vdd); like the
* PMOS output of a mirror, the source gives out within 0.1 V of the leg supply instead of driving IBIAS above it
.param ibias_ua = 0.78
.param ptat_share = 0.65
.param ibias_cap = 790f
{% if ramp is defined and ramp -%}
* the leg supply ramps from 0 with VDD, so MID and IBIAS come up alongside it
vleg leg 0 dc {vdd} pwl(0 0 1u {vdd})
{%- else -%}
vleg leg 0 {vdd}
{%- endif %}
rfbb leg fbb 125k
rq3 fbb q3 125k
rmid1 q3 mid 250k
rmid2 mid q1 250k
rq1 q1 0 250k
bibias leg ibs i = {ibias_ua}*1u*(1 - {ptat_share} + {ptat_share}*(temper + 273.15)/300.15)*min(1, max(0, (v(leg) - v(ibs))/0.1))
vibias ibs ib 0
* the drain of a leg of biasref and its wiring along a column of eight neurons, on the IBIAS node: 761 fF of
* metal 2 over eight cells of 409.96 um (studies/leg_wire.py) and the leg's drain
cibias ib 0 {ibias_cap}
