* {{title}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}
.option noinit

* supplies
{{supplies}}

* inputs, reshaped per probe by alter
{{sources}}

Xdut {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
{{search}}
.endc
.end
