Bit model
=========

The bit model (``sevrx/model.py``) runs the lane one bit at a time from the
block characterisation of one corner. For path p at bit k the summer output is::

    y[k] = y0 + g_p sum_j h_p[j] b[k-j] + sum_a sum_j x_a,p[j] a[k-j]
           + LSB_O O_p + LSB_h1 h1_p (f_p d[k-1] + (1 - f_p) d[k-3]) + LSB_h2 h2_p d[k-2]
           + o_p + n[k]

Here b, a and d are the victim, aggressor and decided bits as ±1, h_p and
x_a,p are the pulse responses sampled at the path's own instant, and f_p is
the share of the h1 step that has settled by that instant. Every LSB carries
the sign that the characterisation measured. A positive code lowers the
output, so LSB_O, LSB_h1 and LSB_h2 come out negative.

The data slicer decides d = +1 when y + s_d > P_d + LSB_td (td - 32). The
error slicer decides e = +1 when y + s_e > P_e + s L LSB_L + LSB_te (te - 32),
with s = +1 for pol low. P_d and P_e are the switching points of the nominal
slicers at the centre trim code and level 0, and training trims them out as
it does on the lane.
