# Start-up error in the first frame after reset

The first whole sign-off run failed our lane_match row with 0.20% at tt and 0.55% at ff_hot, with mismatch off. Lanes 2, 3 and 0 agreed within 0.01%, and lane 1 alone read high in the frame with triple sampling, while the frame with offset subtraction alone agreed.

A scratch run of twelve slots at tt with every lane at 80% (not kept) showed the error decaying slot by slot after reset: +0.24% in slot 1, +0.05% in slot 2, -0.01% in slot 3, and under 0.001% from slot 4 on. Lane 1 was simply the first lane read after the warm-up slot. The channel settles to 1% well within the startup row's 10 us, but the last 0.2% takes about three slots.

The whole-channel benches (frame, linearity, spread, settling) now run one frame after reset to warm up and read the second. lane_match then gives 0.001% at tt. The slow tail itself is not yet traced to a block and stays a question for the start-up work.
