* figures at the run's own temperature with the code held
{%- if sweep == "ramp" %}
* the input swept as a slow transient instead of a DC sweep: under the HSPICE behaviour a DC sweep solves each point
* afresh from the junction guesses, which amplifier B's loop leaves to gmin stepping, while a time step starts from
* the last solution. At 0.5 s a point the ramp lags the DC sweep by less than 0.01 mV at half supply, where the
* cell is slowest (1 s in all lagged 0.15 mV there). The largest step is a quarter of a point, and each point is a
* corner of the source, where the solver lands, so linearize reads the 201 points without interpolation. The DC
* value is the ramp's start, so that the transient's operating point and the note that ngspice prints agree
alter iin dc = -1u
option noinit
tran 0.5 100 0 0.125
let rampend = vecmax(time)
if rampend < 100
  echo Error: the input ramp stopped at $&rampend s
  quit 1
end
linearize
alter iin dc = 0
{%- else %}
dc iin -1u 1u 10n
{%- endif %}
if length(v(out)) <> 201
  echo Error: the input sweep does not have 201 points
  quit 1
end
let input = vector(201)*10n - 1u
let ideal = $rail/(1 + exp(-input/200n))
let worst = 1000*vecmax(abs(v(out) - ideal))
let centre = 1000*(v(out)[100] - $rail/2)
let slope = (v(out)[101] - v(out)[99])/0.02
let idd = -1e6*i(vdd)[100]
let inlow = vecmin(v(in))
let inhigh = vecmax(v(in))
* the programming loops at zero input: how far the shared gates sit from the rails, and how far
* branches X and Y sit from MID
let pgmargin = v(vdd)[100] - v(xdut.pg)[100]
let ngmargin = v(xdut.ng)[100]
let xoffset = 1000*(v(ib)[100] - v(mid)[100])
let yoffset = 1000*(v(xdut.y)[100] - v(mid)[100])
let ibias = 1e6*i(vibias)[100]
echo worst_dev_mv = $&worst
echo centre_offset_mv = $&centre
echo slope_v_per_ua = $&slope
echo idd_zero_ua = $&idd
echo in_min_v = $&inlow
echo in_max_v = $&inhigh
echo pg_margin_v = $&pgmargin
echo ng_margin_v = $&ngmargin
echo x_offset_mv = $&xoffset
echo y_offset_mv = $&yoffset
echo ibias_ua = $&ibias
{%- if curves is defined and curves %}
* the transfer curve of this temperature for a study (sweep deck only): the ramp's 201 points of OUT and of the
* followers' gates
wrdata curve_{$pointtemp}.txt v(out) v(xdut.vb1) v(xdut.vb2)
{%- endif %}
* the legs of biasref at the run's own temperature with the bias code held
op
{%- for leg in range(8) %}
let iref = -1e6*i(vleg{{ leg }})
echo iref_ua = $&iref
{%- endfor %}
let refidd = -1e6*i(vddref)
echo ref_supply_ua = $&refidd