* {title}
{sources}
.control
set filetype=binary
tran {step} {stop}
{measures}
echo "plays {count}"
write playback {vectors}
.endc
.end
