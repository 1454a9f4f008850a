* core extracted
