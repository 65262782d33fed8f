# Bisection bouncing between two brackets

Moving a bracket by its own width when every count fell on one side made a trip point within the resolution of a bracket edge bounce. On the stand-in with twice the nominal LSB, the neighbour's trip of -0.26 mV sat 6 uV below the edge at -0.254 mV, so the first bracket was pinned low, the moved one was pinned high, and the search spent its moves and reported the edge with a warning. When a moved bracket is pinned back towards the edge it left, the search now takes that edge as the trip point.
