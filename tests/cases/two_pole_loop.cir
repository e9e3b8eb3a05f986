Two-pole loop with a probe at its break
* The inverting stage drives the break through Rdrive into Rload, so the true
* loop gain is gain / ((1 + s/p1)(1 + s/p2)) times Rload / (Rload + Rdrive).
.param gain=200 pole1=1e5 pole2=2e7 rdrive=1k rload=1k sign=-1
Vprobe_out out_loop out dc 0 ac 0
Iprobe_out 0 out_loop dc 0 ac 0
Rload out_loop 0 {rload}
Einput first 0 out_loop 0 {sign*gain}
Rfirst first lag1 1k
Cfirst lag1 0 {1/(2*3.141592653589793*1e3*pole1)}
Ebuffer second 0 lag1 0 1
Rsecond second lag2 1k
Csecond lag2 0 {1/(2*3.141592653589793*1e3*pole2)}
Edrive drive 0 lag2 0 1
Rdrive drive out {rdrive}
.end
