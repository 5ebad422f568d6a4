Written by `make check` at commit 0123abc.

A report without its title line.
