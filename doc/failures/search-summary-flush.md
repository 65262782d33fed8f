# Test summary read before it was written

tests/all.tcl reads tcltest's summary back from its output file to print the plain pass and fail counts. The first version read the file while tcltest still held the end of the summary in its buffer, and appended to the file of the previous run, so a test file that stopped with an error was counted as 0 failed and the suite exited 0. The script now deletes the file first, flushes tcltest's output channel before reading, and takes the summary line of all.tcl itself.
