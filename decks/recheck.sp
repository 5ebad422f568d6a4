* {{title}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}

* supplies
{{supplies}}

* inputs, reshaped per probe by alter
{{sources}}

Xdut {{ports}} {{cell}}

* loads
{{loads}}

.control
set num_threads=1
{{probes}}
.endc
.end
