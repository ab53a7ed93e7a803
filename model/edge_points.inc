* SAMPLING-EDGE TIMEPOINTS
* Breakpoints every 50 ps for 1.2 ns from the falling clock edge, past the fall of ph1e
* (below 0.2 V by 0.73 ns at ss_cold), at the same places in every cycle. Without them
* the time step through the edge differs from hold to hold, and its error reads as a
* floor near -90 dBc spread over every bin.
vedge1 edge1 0 pulse(0 1m 50000p 50p 50p 50p 100n)
vedge2 edge2 0 pulse(0 1m 50200p 50p 50p 50p 100n)
vedge3 edge3 0 pulse(0 1m 50400p 50p 50p 50p 100n)
vedge4 edge4 0 pulse(0 1m 50600p 50p 50p 50p 100n)
vedge5 edge5 0 pulse(0 1m 50800p 50p 50p 50p 100n)
vedge6 edge6 0 pulse(0 1m 51000p 50p 50p 50p 100n)
redge1 edge1 0 1k
redge2 edge2 0 1k
redge3 edge3 0 1k
redge4 edge4 0 1k
redge5 edge5 0 1k
redge6 edge6 0 1k
