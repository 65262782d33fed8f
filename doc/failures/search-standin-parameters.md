# Stand-in offset overridden by its own default

The first stand-in slice set default values for standin_offset and standin_lsb in its own file, and the test passed the wanted values in a file included before it. ngspice keeps the last .param of a name, so the stand-in ran at its default 1.5 mV, and the search correctly found code 37 where 43 was wanted for 3.1 mV. The stand-in now has no defaults, so a run without the test's values fails to load.
