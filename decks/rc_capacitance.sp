* {{title}}
.lib {{models}} {{section}}
.include {{netlist}}
.temp {{temperature}}

* supplies
{{supplies}}

* every input driven through its own resistor, stepped per pin by alter
{{sources}}

Xdut {{ports}} {{cell}}
{{loads}}

.control
set num_threads=1
{{points}}
.endc
.end
