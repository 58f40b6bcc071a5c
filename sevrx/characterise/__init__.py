"""Block characterisation of the lane at one corner, written as the bit model's parameter file."""
