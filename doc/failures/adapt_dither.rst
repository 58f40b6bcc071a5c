Adapt never settling on a large pre-cursor
==========================================

The first closed-loop runs of the logic against the synthetic characterisation in ``tests/cases`` ended every training with a time-out in adapt after 16,384 core cycles. The even path settled within one code, but the odd path, sampled 5 ps later on a first-order pulse, sees a pre-cursor of 23 mV that no tap cancels. Its error slicer then decides mostly on the next bit, the h1 and L votes are flat over several codes, and h1 wandered between 19 and 31 with h2 and L following. The settling check (no code moved by more than 2 over 64 windows) never held. We kept the check and added ``ADAPT_WINDOWS`` (512 windows after reset): adapt ends when its codes settle or after that many windows, and the check step judges the result. Codes that dither this way still end wherever the last window leaves them, which the logic bench's target checks show.
