# Comparison in the ngspice control language wrote a file

The first trial of the count script thresholded a sample with `let x = v(b) > 1.2`. ngspice's control language reads `>` as output redirection, so the line created a file named 1.2 and left x holding the raw voltage, 1.2005 where 1 was expected. We compare with the `gt` operator, and the count file parser rejects anything other than 0 or 1 in the decisions line.
