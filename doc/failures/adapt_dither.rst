Adapt never settling on a large pre-cursor
==========================================

The first closed-loop runs of the logic against the synthetic characterisation in ``tests/cases`` ended every training with a time-out in adapt after 16,384 core cycles. The even path settled within one code, but the odd path, sampled 5 ps later on a first-order pulse, sees a pre-cursor of 23 mV that no tap cancels. Its error slicer then decides mostly on the next bit, the h1 and L votes are flat over several codes, and h1 wandered between 19 and 31 with h2 and L following. The settling check (no code moved by more than 2 over 64 windows) never held. We added ``ADAPT_WINDOWS`` (512 windows after reset), after which adapt ends at the next block of 64 windows. On a hand-made characterisation near the lane's tt figures the codes still dithered two codes either way. The bench run at seed 1 ended with L at 58 against 56 and O at 18 and 21 against 19. In a longer twin run L stayed within one code of 56 for 92% of the cycles and O within one code of 19 for 84%, and their means lay within 0.5 code of the targets. The settling check now compares the rounded means of consecutive 64-window blocks, and adapt ends by setting each code to the mean of its last block. Over seeds 2 to 7 of that characterisation training then ended after 2,600 to 4,100 core cycles with L within one code of 56 at 95 mV and O at 19 or 20 for 20 mV.
