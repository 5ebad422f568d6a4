* empty model library for probe cells made of ideal elements
.lib tt
.endl tt
