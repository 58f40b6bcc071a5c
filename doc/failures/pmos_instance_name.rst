PMOS instance named P
=====================

The first netlist of rx_term stopped ngspice with "unable to find definition of model 2" on the cal inverter. An instance name that starts with P is read as a coupled transmission line, so the pmos_lvt card was never reached. Every transistor is now named N (NP for the PMOS devices), because the BSIM-CMG cards are OSDI devices.
