# Logic bench: the drift case never left the vctl window

Cause: the first drift case cooled the model from 105 to -40 C at 400 MHz and read vctl from 0.347 to 0.412 V, so vc_hi never rose and no code moved. At tt the line's change over the whole temperature range at a fixed code is about 65 mV of vctl, under the 80 mV from vmid to vhi, and a longer period alone moved vctl down only to 0.33 V because the line gain is large near vlo.

Fix: the case shortens the period from 2500 to 2300 ps while cooling and lengthens it to 3200 ps while warming back to 105 C, which takes vctl past vhi and then under vlo, so codes move both ways and the common code crosses bands each time.
