* Channel model card with no parameters
.model channel_model fait_channel
