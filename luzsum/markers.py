"""Generated blocks inside hand-written documents."""


def replace_block(text, begin, end, body):
    """text with everything between the begin and end markers replaced by body."""
    if begin not in text or end not in text:
        raise ValueError("the document has no markers for its generated block")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + body + "\n" + end + tail
