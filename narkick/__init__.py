"""narkick: the Python measurement and extraction code that turns the IP's ngspice block runs into the model's parameters."""
