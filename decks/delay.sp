* {{title}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}

* supplies
{{supplies}}

* inputs, reshaped per point by alter
{{sources}}

Xdut {{ports}} {{cell}}
Cload {{output}} 0 {{load}}

.control
set num_threads=1
{{points}}
.endc
.end
