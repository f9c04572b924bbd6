# Dense row cases

from dataclasses import dataclass


@dataclass(frozen=True)
class DenseCase:
    cell: str
    # lines of diffusion tracks that lie wholly over the Activ of the first row, and wholly under it
    over: int
    under: int
    # nets on lines that the two rows of the cell share, from the lower row outward
    shared: tuple = ()
    # the drawn spaces between the Via1 cuts and the Metal2 tracks of two nets in one column, in rule names
    spaces: tuple = ()
    # the signoff checks that the cell fails for a reason of the tool, with the kit's deck standing in
    tool_fails: tuple = ()


CASES = [
    # a row whose every net fits over its fingers
    DenseCase("dense_fit_test", over=3, under=0),
    # a row with more nets than fit, so that some go to the channel
    DenseCase("dense_channel_test", over=2, under=2),
    # the narrowest finger: the first diffusion line still lies over its 0.3 um of Activ, the others in the channel
    DenseCase("dense_narrow_test", over=1, under=2),
    # two stacked rows that share three nets
    DenseCase("dense_shared_test", over=2, under=0, shared=("A", "B", "C")),
    # a track next to a strap of another net at exactly the Via1 and Metal2 spaces
    DenseCase("dense_space_test", over=2, under=0, spaces=("V1.b", "Mn.b"), tool_fails=("lvs", "pex")),
]
