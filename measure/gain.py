"""Gain error from two DC conversions."""

from .sinc import decode_dc


def gain_error_pct(bits_positive, bits_negative, vref, input_difference):
    """Error of the decoded difference against the applied one, in percent.

    bits_positive is the record at the higher input and bits_negative at the
    lower one, so a swapped pair reads near -200%.
    """
    difference = decode_dc(bits_positive, vref) - decode_dc(bits_negative, vref)
    return 100.0 * (difference - input_difference) / input_difference
