"""Helpers shared by the tests of the generated tables."""


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def assert_fails(result, out, words):
    assert result.returncode != 0
    assert words in result.stderr
    assert not out.exists()
