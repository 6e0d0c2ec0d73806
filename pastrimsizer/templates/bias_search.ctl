* bias code: every code measured at 27 C, the code whose worst leg lies nearest 1 uA taken
set biastemp = $temp
option temp=27
dc vbcode {{ "0 31 1" if scan == "up" else "31 0 -1" }}
{% include "bias_choice.ctl" %}
echo bias_code = $&chosen
alter vbcode dc = $&chosen
option temp=$biastemp
